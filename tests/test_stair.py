"""DC staircase tests"""

import math

import numpy as np
import pytest

from measure import stair_post
from measure.bitstream import BadWaveform, read_waveform

TCLK = 1 / 256e3
GRID = 32
VREF = 0.8
VDD = 1.8
A1, A2, C2 = 0.25, 0.5, 0.25
LEVELS = np.array([-0.75, -0.5, -0.25, 0.0, 0.25, 0.5, 0.75])


def staircase(cycle):
    """The deck's input: level j from cycle 22 + 38 j, the first from the start."""
    return LEVELS[np.clip((np.asarray(cycle) - 22) // 38, 0, 6)]


def loop(cycles, error):
    """y1 at the start of each cycle and the bits of the loop, with error(u) added to the input."""
    y1, y2 = 0.0, 0.0
    y1_start, bits = [], []
    for n in range(cycles):
        u = float(staircase(n))
        v = 1.0 if y2 >= 0 else -1.0
        y1_start.append(y1)
        bits.append(v)
        y1, y2 = y1 + A1 * VREF * (u + error(u) - v), y2 + A2 * y1 - C2 * VREF * v
    return np.array(y1_start), np.array(bits)


def write_wave(path, error, cycles=289, step_in_window=False):
    """mod_wave.dat as mod_common writes it: CLK rises at tclk/4 + n tclk, y1 holds its new value
    from the middle of each p2, DOUT follows the decision 0.1 tclk after CLK rises."""
    y1_start, bits = loop(cycles, error)
    time = np.arange(GRID * cycles + GRID // 2) * TCLK / GRID
    phase = time / TCLK - 0.25
    cycle = np.floor(phase).astype(int)
    within = phase - cycle
    clk = np.where((cycle >= 0) & (within < 0.5), VDD, 0.0)
    decided = np.clip(np.floor(phase - 0.1).astype(int), 0, cycles - 1)
    dout = np.where(bits[decided] > 0, VDD, 0.0)
    # y1 after cycle n from the middle of its p2 (tclk (n + 1)) on
    settled = np.clip(np.floor(time / TCLK).astype(int), 0, cycles - 1)
    y1 = y1_start[settled]
    # the input steps in the middle of p2, as the deck's source does
    u = staircase(np.floor(time / TCLK).astype(int))
    if step_in_window:
        u = np.where(np.abs(time - 140.6 * TCLK) < TCLK / 8, u + 0.01, u)
    columns = np.column_stack([time, clk, dout, np.full(len(time), VDD), y1, np.zeros(len(time)), u])
    with open(path, "w") as handle:
        handle.write("time clk dout vdd y1 y2 u\n")
        np.savetxt(handle, columns, fmt="%.15g")
    return read_waveform(path)


def test_an_ideal_loop_has_no_error_at_any_level(tmp_path):
    rows = stair_post.level_errors(write_wave(tmp_path / "mod_wave.dat", lambda u: 0.0), VREF)
    print("levels", rows[:, 0], "errors", rows[:, 1])
    assert rows[:, 0] == pytest.approx(LEVELS, abs=1e-12)
    assert np.max(np.abs(rows[:, 1])) < 1e-12


def test_a_known_transfer_is_recovered(tmp_path):
    # offset, gain error and a cubic on the input, as a real first integrator might add them
    offset, gain, cubic = 2e-4, -1.5e-3, 1.6e-3
    wave = write_wave(tmp_path / "mod_wave.dat", lambda u: offset + gain * u + cubic * u ** 3)
    rows = stair_post.level_errors(wave, VREF)
    assert rows[:, 1] == pytest.approx(offset + gain * LEVELS + cubic * LEVELS ** 3, abs=1e-12)
    result = stair_post.fit(rows[:, 0], rows[:, 1])
    print(f"gain {result['gain']:.6g}, offset {result['offset']:.6g}, cubic {result['cubic']:.6g}, "
          f"HD3 {result['hd3_dbc']:.2f} dBc")
    assert result["offset"] == pytest.approx(offset, abs=1e-12)
    # the cubic's share of the line over seven levels: 0.4375 c3
    assert result["gain"] == pytest.approx(gain + 0.4375 * cubic, abs=1e-12)
    assert result["cubic"] == pytest.approx(cubic, rel=1e-9)
    assert result["square"] == pytest.approx(0.0, abs=1e-12)
    # a cubic c3 leaves an equal ripple of 0.09375 c3 after gain and offset
    assert np.max(np.abs(result["inl"])) == pytest.approx(0.09375 * cubic, rel=1e-9)
    # its third harmonic at -6 dBFS: c3 A^2 / 4 of the tone
    expected = 20 * math.log10(cubic * 0.25 / 4 / (1 + result["gain"]))
    assert result["hd3_dbc"] == pytest.approx(expected, abs=1e-9)
    assert result["hd3_dbc"] == pytest.approx(-80.0, abs=0.05)


def test_a_square_gives_the_second_harmonic():
    result = stair_post.fit(LEVELS, 4e-4 * LEVELS ** 2)
    assert result["square"] == pytest.approx(4e-4, rel=1e-9)
    assert result["hd2_dbc"] == pytest.approx(20 * math.log10(4e-4 * 0.5 / 2), abs=1e-6)
    assert result["cubic"] == pytest.approx(0.0, abs=1e-12)


def test_a_sign_swap_of_the_cubic_is_seen():
    up = stair_post.fit(LEVELS, 1e-3 * LEVELS ** 3)
    down = stair_post.fit(LEVELS, -1e-3 * LEVELS ** 3)
    assert up["cubic"] == pytest.approx(1e-3, rel=1e-9)
    assert down["cubic"] == pytest.approx(-1e-3, rel=1e-9)


def test_an_input_that_moves_inside_a_window_fails(tmp_path):
    wave = write_wave(tmp_path / "mod_wave.dat", lambda u: 0.0, step_in_window=True)
    with pytest.raises(BadWaveform, match="level 3"):
        stair_post.level_errors(wave, VREF)


def test_a_short_run_fails(tmp_path):
    wave = write_wave(tmp_path / "mod_wave.dat", lambda u: 0.0, cycles=280)
    with pytest.raises(BadWaveform, match="clock edges"):
        stair_post.level_errors(wave, VREF)


def test_post_step_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_wave(tmp_path / "mod_wave.dat", lambda u: 1e-3 * u ** 3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREF", str(VREF))
    assert stair_post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["inl_fs"]) == pytest.approx(0.09375e-3, rel=1e-3)
    assert float(printed["cubic_fs"]) == pytest.approx(1e-3, rel=1e-3)


def test_post_step_prints_nothing_without_a_waveform(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREF", str(VREF))
    assert stair_post.main() == 1
    assert " = " not in capsys.readouterr().out
