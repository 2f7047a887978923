"""DC staircase tests"""

import math

import numpy as np
import pytest

from measure import stair_post
from measure.bitstream import BadWaveform, held_mean, read_waveform

TCLK = 1 / 256e3
GRID = 32
VREF = 0.8
VDD = 1.8
A1, A2, C2 = 0.25, 0.5, 0.25
LEVELS = np.array([-0.7363, -0.4863, -0.2363, 0.0137, 0.2637, 0.5137, 0.7637])


def staircase(cycle):
    """The deck's input: level j from cycle 22 + 38 j, the first from the start."""
    return LEVELS[np.clip((np.asarray(cycle) - 22) // 38, 0, 6)]


def loop(cycles, error=lambda u: 0.0, gain=0.0, carried=0.0, leak=0.0, kick=0.0, noise=0.0):
    """y1 before each cycle, the bits and the steps u - v of the second-order loop (FS), with
    int1 given error(u) on its input, a step gain error, a share of the last step carried into
    this one, a leak of y1, a kick in the cycle whose P2 the input steps in, and white noise."""
    random = np.random.default_rng(7)
    y1, y2, last = 0.0, 0.0, 0.0
    y1_start, bits, steps = [], [], []
    for n in range(cycles):
        u = float(staircase(n))
        v = 1.0 if y2 >= 0 else -1.0
        y1_start.append(y1)
        bits.append(v)
        steps.append(u - v)
        step = (1 + gain) * (u - v) + carried * last + error(u) + noise * random.standard_normal()
        if n >= 59 and (n - 59) % 38 == 0:
            step += kick
        y1, y2 = y1 + A1 * step - leak * y1, y2 + A2 * y1 - C2 * v
        last = u - v
    return np.array(y1_start), np.array(bits), np.array(steps)


def long_run_error(u, error=lambda u: 0.0, gain=0.0, carried=0.0, leak=0.0):
    """mean(v) - u of the same loop over a long run: y2 bounded makes a2 mean(y1) = c2 mean(v),
    and mean(u - v) = -(error(u) - leak mean(y1) / a1) / (1 + gain + carried)."""
    share = leak * C2 / A2 / A1
    return (error(u) - share * u) / (1 + gain + carried + share)


def write_wave(path, cycles=289, shift=0.0, step_in_window=False, **int1):
    """mod_wave.dat as mod_common writes it: CLK rises at tclk/4 + n tclk, y1 takes its new value
    in the middle of each p2 and moves by shift times the cycle's step when CLK rises, DOUT
    follows the decision 0.1 tclk after CLK rises."""
    y1_start, bits, steps = loop(cycles, **int1)
    time = np.arange(GRID * cycles + GRID // 2) * TCLK / GRID
    phase = time / TCLK - 0.25
    cycle = np.floor(phase).astype(int)
    within = phase - cycle
    clk = np.where((cycle >= 0) & (within < 0.5), VDD, 0.0)
    decided = np.clip(np.floor(phase - 0.1).astype(int), 0, cycles - 1)
    dout = np.where(bits[decided] > 0, VDD, 0.0)
    # y1 before cycle n from the middle of the p2 before it, short by the shift until CLK rises
    settled = np.clip(np.floor(time / TCLK).astype(int), 0, cycles - 1)
    before_edge = (time / TCLK - settled < 0.25) & (settled > 0)
    y1 = y1_start[settled] - np.where(before_edge, shift * steps[np.maximum(settled - 1, 0)], 0.0)
    # the input steps in the middle of p2, as the deck's source does
    u = staircase(np.floor(time / TCLK).astype(int))
    if step_in_window:
        u = np.where(np.abs(time - 140.6 * TCLK) < TCLK / 8, u + 0.01, u)
    columns = np.column_stack([time, clk, dout, np.full(len(time), VDD), VREF * y1, np.zeros(len(time)), u])
    with open(path, "w") as handle:
        handle.write("time clk dout vdd y1 y2 u\n")
        np.savetxt(handle, columns, fmt="%.15g")
    return read_waveform(path)


def test_held_mean_averages_each_span():
    wave = {"time": np.arange(10.0), "y1": np.arange(10.0) ** 2}
    assert held_mean(wave, "y1", [0.5, 2.0], [3.5, 4.0]) == pytest.approx([14 / 3, 29 / 3])
    with pytest.raises(BadWaveform, match="no point"):
        held_mean(wave, "y1", [0.2], [0.8])
    with pytest.raises(BadWaveform, match="no column"):
        held_mean(wave, "y2", [0.0], [1.0])


def test_an_ideal_loop_has_no_error_at_any_level(tmp_path):
    rows, steps = stair_post.level_errors(write_wave(tmp_path / "mod_wave.dat"), VREF)
    print("levels", rows[:, 0], "errors", rows[:, 1])
    assert rows[:, 0] == pytest.approx(LEVELS, abs=1e-12)
    assert np.max(np.abs(rows[:, 1])) < 1e-12
    assert steps["residual_rms"] < 1e-12


def test_the_long_run_error_is_recovered_where_the_window_mean_misses_it(tmp_path):
    # int1 as the ff_hot runs show it, with a leak ten times theirs
    int1 = {"error": lambda u: 2e-4 - 1.5e-3 * u + 1.6e-3 * u ** 3, "gain": -5.6e-4, "carried": 2e-5,
            "leak": 2.5e-4}
    rows, steps = stair_post.level_errors(write_wave(tmp_path / "mod_wave.dat", **int1), VREF)
    expected = np.array([long_run_error(u, **int1) for u in LEVELS])
    print("fit", rows[:, 1] - expected, "window mean", steps["plain"] - expected)
    assert rows[:, 1] == pytest.approx(expected, abs=1e-10)
    assert steps["k0"] == pytest.approx(int1["gain"], abs=1e-10)
    assert steps["k1"] == pytest.approx(int1["carried"], abs=1e-10)
    assert steps["leak"] == pytest.approx(-int1["leak"] / A1, abs=1e-10)
    # the plain window mean misses by the window's own mean of u - v and of y1
    assert np.max(np.abs(steps["plain"] - expected)) > 2e-6


def test_the_shift_at_p2_fall_and_the_kick_of_the_step_are_left_out(tmp_path):
    wave = write_wave(tmp_path / "mod_wave.dat", shift=1.3e-3, kick=3e-4, error=lambda u: 1e-3 * u ** 3)
    rows, _ = stair_post.level_errors(wave, VREF)
    assert rows[:, 1] == pytest.approx(1e-3 * LEVELS ** 3, abs=1e-10)


def test_white_noise_is_within_the_printed_spread(tmp_path):
    # about the solver's share at ff_hot and the deck's options
    noise = 4.7e-4
    rows, steps = stair_post.level_errors(write_wave(tmp_path / "mod_wave.dat", noise=noise), VREF)
    print("errors", rows[:, 1], "sigma", steps["sigma"], "residual", steps["residual_rms"])
    assert steps["residual_rms"] == pytest.approx(noise, rel=0.15)
    assert np.all(steps["sigma"] == pytest.approx(noise / 6, rel=0.2))
    assert np.all(np.abs(rows[:, 1]) < 4 * steps["sigma"])


def test_a_pattern_that_never_changes_fails():
    windows = [np.arange(10 + 38 * j, 46 + 38 * j) for j in range(7)]
    with pytest.raises(BadWaveform, match="do not vary"):
        stair_post.step_fit(np.ones(300), np.zeros(300), windows, LEVELS)


def test_the_fit_gives_gain_offset_and_cubic():
    offset, gain, cubic = 2e-4, -1.5e-3, 1.6e-3
    result = stair_post.fit(LEVELS, offset + gain * LEVELS + cubic * LEVELS ** 3)
    print(f"gain {result['gain']:.6g}, offset {result['offset']:.6g}, cubic {result['cubic']:.6g}, "
          f"HD3 {result['hd3_dbc']:.2f} dBc")
    assert result["cubic"] == pytest.approx(cubic, rel=1e-9)
    assert result["square"] == pytest.approx(0.0, abs=1e-12)
    # the cubic's share of the line on levels symmetric about 0.0137 FS
    line = np.polyfit(LEVELS, cubic * LEVELS ** 3, 1)
    assert result["gain"] == pytest.approx(gain + line[0], abs=1e-12)
    assert result["offset"] == pytest.approx(offset + line[1], abs=1e-12)
    # 0.1066 c3 of ripple after gain and offset, against 0.09375 c3 on levels symmetric about 0
    assert np.max(np.abs(result["inl"])) == pytest.approx(0.1066 * cubic, rel=1e-3)
    # its third harmonic at -6 dBFS: c3 A^2 / 4 of the tone
    expected = 20 * math.log10(cubic * 0.25 / 4 / (1 + result["gain"]))
    assert result["hd3_dbc"] == pytest.approx(expected, abs=1e-9)
    assert result["hd3_dbc"] == pytest.approx(-80.0, abs=0.05)


def test_a_square_gives_the_second_harmonic():
    result = stair_post.fit(LEVELS, 4e-4 * LEVELS ** 2)
    assert result["square"] == pytest.approx(4e-4, rel=1e-9)
    assert result["hd2_dbc"] == pytest.approx(20 * math.log10(4e-4 * 0.5 / 2 / (1 + result["gain"])), abs=1e-6)
    assert result["cubic"] == pytest.approx(0.0, abs=1e-12)


def test_a_sign_swap_of_the_cubic_is_seen():
    up = stair_post.fit(LEVELS, 1e-3 * LEVELS ** 3)
    down = stair_post.fit(LEVELS, -1e-3 * LEVELS ** 3)
    assert up["cubic"] == pytest.approx(1e-3, rel=1e-9)
    assert down["cubic"] == pytest.approx(-1e-3, rel=1e-9)


def test_an_input_that_moves_inside_a_window_fails(tmp_path):
    wave = write_wave(tmp_path / "mod_wave.dat", step_in_window=True)
    with pytest.raises(BadWaveform, match="level 3"):
        stair_post.level_errors(wave, VREF)


def test_the_rational_levels_fail(tmp_path):
    wave = write_wave(tmp_path / "mod_wave.dat")
    with pytest.raises(BadWaveform, match="level 0"):
        stair_post.level_errors(wave, VREF, levels=LEVELS - 0.0137)


def test_a_short_run_fails(tmp_path):
    wave = write_wave(tmp_path / "mod_wave.dat", cycles=280)
    with pytest.raises(BadWaveform, match="clock edges"):
        stair_post.level_errors(wave, VREF)


def test_post_step_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_wave(tmp_path / "mod_wave.dat", error=lambda u: 1e-3 * u ** 3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREF", str(VREF))
    assert stair_post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    expected = stair_post.fit(LEVELS, 1e-3 * LEVELS ** 3)
    assert float(printed["inl_fs"]) == pytest.approx(np.max(np.abs(expected["inl"])), rel=1e-3)
    assert float(printed["cubic_fs"]) == pytest.approx(1e-3, rel=1e-3)
    assert float(printed["level_sd_fs"]) < 1e-12


def test_post_step_prints_nothing_without_a_waveform(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREF", str(VREF))
    assert stair_post.main() == 1
    assert " = " not in capsys.readouterr().out
