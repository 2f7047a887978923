"""Spectrum tests"""

import math
import subprocess
import sys

import numpy as np
import pytest

from measure.spectrum import BAND, FS, BadSpectrum, analyse, band_bins, coherent_bin, main, read_trace

N = 65536
# A long record keeps the noise estimate's own spread (about 0.1 dB) well inside the 0.5 dB allowed.
LONG = 2 ** 20
AMPLITUDE = 0.5


def tone(n, k, amplitude=AMPLITUDE, phase=0.3):
    return amplitude * np.sin(2 * np.pi * k * np.arange(n) / n + phase)


def white(n, sndr_db, seed, amplitude=AMPLITUDE):
    """Gaussian noise whose share in the band sits sndr_db below a tone of the given amplitude."""
    inband = (amplitude ** 2 / 2) * 10 ** (-sndr_db / 10)
    sigma = np.sqrt(inband * (FS / 2) / (BAND[1] - BAND[0]))
    return np.random.default_rng(seed).normal(0.0, sigma, n)


def ideal_loop(u):
    """Bits of the loop of architecture section 1 (difference equations, v = sign(y2))."""
    y1 = y2 = 0.0
    bits = np.empty(len(u))
    for i, x in enumerate(u.tolist()):
        v = 1.0 if y2 >= 0 else -1.0
        bits[i] = v
        y1, y2 = y1 + 0.25 * (x - v), y2 + 0.5 * y1 - 0.25 * v
    return bits


def write_trace(path, u, bits):
    n = np.arange(len(bits))
    with open(path, "w") as handle:
        handle.write("n u v y1 y2\n")
        np.savetxt(handle, np.column_stack([n, u, bits, np.zeros_like(u), np.zeros_like(u)]), fmt="%.9g")


# known SNDR with white noise
@pytest.mark.parametrize("sndr_db, seed", [(60.0, 1), (80.0, 2)])
def test_white_noise_sndr(sndr_db, seed):
    k = coherent_bin(300.0, LONG)
    result = analyse(tone(LONG, k) + white(LONG, sndr_db, seed))
    print(f"set {sndr_db} dB, measured {result.sndr_db:.3f} dB, SNR {result.snr_db:.3f} dB")
    assert result.tone_bin == k
    assert result.sndr_db == pytest.approx(sndr_db, abs=0.5)
    assert result.snr_db >= result.sndr_db
    assert result.tone_dbfs == pytest.approx(20 * np.log10(AMPLITUDE), abs=0.01)


def test_double_amplitude_moves_level_not_sndr():
    k = coherent_bin(300.0, N)
    x = tone(N, k) + white(N, 70.0, 3)
    single, double = analyse(x), analyse(2 * x)
    assert double.sndr_db == pytest.approx(single.sndr_db, abs=1e-9)
    assert double.tone_dbfs - single.tone_dbfs == pytest.approx(20 * np.log10(2), abs=1e-6)
    assert double.tone_dbfs == pytest.approx(0.0, abs=0.01)


# non-coherent tones are refused
@pytest.mark.parametrize("offset", [0.5, 0.3, -0.1])
def test_tone_off_its_bin_is_refused(offset):
    k = coherent_bin(300.0, N)
    with pytest.raises(BadSpectrum, match="not coherent"):
        analyse(tone(N, k + offset) + white(N, 60.0, 4))


def test_small_offset_refused_only_where_its_leakage_counts():
    k = coherent_bin(300.0, LONG)
    # 1e-3 of a bin leaks about -74 dBc: it would spoil 80 dB, not 40 dB
    with pytest.raises(BadSpectrum, match="not coherent"):
        analyse(tone(LONG, k + 1e-3) + white(LONG, 80.0, 5))
    assert analyse(tone(LONG, k + 1e-3) + white(LONG, 40.0, 5)).sndr_db == pytest.approx(40.0, abs=0.5)


# the band's edges, from 20 Hz and 1 kHz themselves (R31)
def test_band_is_bins_6_to_256_of_65536():
    assert band_bins(N) == (6, 256)
    assert (math.ceil(20 / (256e3 / N)), math.floor(1000 / (256e3 / N))) == (6, 256)
    assert analyse(tone(N, 77) + white(N, 80.0, 8)).band_bins == (6, 256)


def tone_at(n, hz, amplitude):
    return amplitude * np.sin(2 * np.pi * hz * np.arange(n) / 256e3 + 0.7)


@pytest.mark.parametrize("hz, counted", [(25.0, True), (15.0, False), (990.0, True), (1010.0, False)])
def test_a_tone_at_minus_60_dbc_counts_only_inside_the_band(hz, counted):
    x = tone(N, 77) + tone_at(N, hz, AMPLITUDE * 1e-3) + white(N, 90.0, 9)
    result = analyse(x)
    print(f"-60 dBc at {hz:g} Hz: SNDR {result.sndr_db:.2f} dB")
    if counted:
        assert result.sndr_db == pytest.approx(60.0, abs=0.5)
    else:
        assert result.sndr_db > 85.0


# harmonics
def test_third_harmonic_counts_as_distortion():
    k = coherent_bin(300.0, N)
    x = tone(N, k) + tone(N, 3 * k, AMPLITUDE * 10 ** (-70 / 20), phase=1.1)
    result = analyse(x)
    assert result.sndr_db == pytest.approx(70.0, abs=0.01)
    assert result.snr_db > 200
    levels = {order: dbc for order, _, _, dbc in result.harmonics}
    assert levels[3] == pytest.approx(-70.0, abs=0.01)
    assert [b for order, b, _, _ in result.harmonics if order == 3] == [3 * k]


def test_harmonic_outside_the_band_is_not_counted():
    k = coherent_bin(781.0, N)
    x = tone(N, k) + tone(N, 2 * k, AMPLITUDE * 10 ** (-40 / 20))
    result = analyse(x)
    assert result.harmonics == []
    assert result.sndr_db > 200


# the ideal loop
def test_ideal_second_order_loop():
    u = tone(N, 77, phase=0.0)
    bits = ideal_loop(u)
    result = analyse(bits)
    print(f"ideal loop, -6 dBFS in bin 77: SNDR {result.sndr_db:.2f} dB, SNR {result.snr_db:.2f} dB")
    assert result.tone_bin == 77
    assert result.tone_hz == pytest.approx(300.78, abs=0.01)
    assert result.sndr_db == pytest.approx(84.7, abs=0.1)
    assert result.tone_dbfs == pytest.approx(-6.02, abs=0.05)


def test_command_line_prints_sndr(tmp_path, capsys):
    u = tone(N, 77, phase=0.0)
    path = tmp_path / "trace.txt"
    write_trace(path, u, ideal_loop(u))
    assert main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["sndr_db"]) == pytest.approx(84.7, abs=0.1)
    # the input column gives a clean tone
    assert main([str(path), "--column", "u"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["sndr_db"]) > 200


# bad input fails
@pytest.mark.parametrize("make", [
    lambda k: np.where(np.arange(N) == 1000, np.nan, tone(N, k)),
    lambda k: np.where(np.arange(N) == 5, np.inf, tone(N, k)),
    lambda k: tone(N, k)[:-1],
    lambda k: tone(4096, 5),
    lambda k: tone(N, k).reshape(2, -1),
    lambda k: ["a"] * N,
    lambda k: np.zeros(N),
    lambda k: white(N, 60.0, 6),
    lambda k: tone(N, 1281) + white(N, 100.0, 7),
    lambda k: ideal_loop(np.full(N, 0.3)),
], ids=["nan", "inf", "odd-length", "too-short", "two-dimensional", "text", "zeros", "noise-only",
        "tone-out-of-band", "dc-bitstream"])
def test_garbled_sequence_fails(make):
    with pytest.raises(BadSpectrum):
        analyse(make(coherent_bin(300.0, N)))


def test_named_bin_outside_the_band_fails():
    with pytest.raises(BadSpectrum):
        analyse(tone(N, 77), tone_bin=300)


def test_missing_file_fails(tmp_path):
    with pytest.raises(BadSpectrum):
        read_trace(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "n u y1 y2\n0 0 0 0\n1 0 0 0\n",
    "n u v y1 y2\n",
    "n u v y1 y2\n0 0 1 0 0\n1 0 x 0 0\n",
    "n u v y1 y2\n0 0 1 0 0\n1 0 -1 0\n",
    "n u v y1 y2\n0 0 1 0 0\n2 0 -1 0 0\n",
    "n u v y1 y2\n0 0 1 0 0\n1 0 0 0 0\n",
    "n u v y1 y2\n0 0 1 0 0\n1 0 nan 0 0\n",
], ids=["no-v-column", "header-only", "text-field", "short-row", "cycle-skipped", "bit-zero", "nan"])
def test_garbled_trace_fails(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    with pytest.raises(BadSpectrum):
        read_trace(path)


def test_truncated_trace_fails(tmp_path):
    u = tone(N, 77, phase=0.0)
    path = tmp_path / "trace.txt"
    write_trace(path, u[:65000], ideal_loop(u)[:65000])
    with pytest.raises(BadSpectrum, match="not coherent"):
        analyse(read_trace(path))


def test_command_line_fails_without_a_figure(tmp_path):
    for args in ([str(tmp_path / "absent.txt")], [str(tmp_path / "absent.txt"), "--column", "y9"]):
        run = subprocess.run([sys.executable, "-m", "measure.spectrum", *args], capture_output=True, text=True)
        assert run.returncode != 0
        assert "sndr_db" not in run.stdout
