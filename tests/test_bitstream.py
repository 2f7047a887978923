"""Bitstream tests"""

import numpy as np
import pytest

from measure.bitstream import (BadWaveform, decisions_against, held_value, latch_changes, mean_error, read_waveform,
                               rising_edges, sample_bits, unquantised_error)

T = 1 / 256e3
VDD = 1.8


def ideal_loop(u, n):
    """Bits of the ideal second-order loop of architecture section 1 for a DC input u."""
    y1 = y2 = 0.0
    bits = []
    for _ in range(n):
        v = 1 if y2 >= 0 else -1
        bits.append(v)
        y1, y2 = y1 + 0.25 * (u - v), y2 + 0.5 * y1 - 0.25 * v
    return np.array(bits)


def waveform(bits, u=0.0, points=32, delay=50e-9, vdd=VDD):
    """A uniform-grid waveform: CLK rises at T/4 + k T, DOUT takes bit k 'delay' after that edge."""
    n = len(bits)
    time = np.arange((n + 1) * points) * (T / points)
    phase = (time - T / 4) % T
    clk = np.where((time >= T / 4) & (phase < T / 2), vdd, 0.0)
    cycle = np.floor((time - T / 4 - delay) / T).astype(int)
    dout = np.where(cycle >= 0, np.where(np.array(bits)[np.clip(cycle, 0, n - 1)] > 0, vdd, 0.0), 0.0)
    return {"time": time, "clk": clk, "dout": dout, "vdd": np.full_like(time, vdd),
            "y1": np.zeros_like(time), "y2": np.zeros_like(time), "u": np.full_like(time, u)}


def write(path, wave):
    names = ("time", "clk", "dout", "vdd", "y1", "y2", "u")
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([wave[name] for name in names]))


def test_rising_edges_known_times():
    time = np.linspace(0, 10, 11)
    signal = np.array([0, 0, 1, 1, 0, 0, 0, 2, 2, 2, 0], float)
    assert rising_edges(time, signal, 0.5) == pytest.approx([1.5, 6.25])


def test_recovers_a_known_sequence_exactly():
    bits = np.array([1, 1, -1, 1, -1, -1, -1, 1] * 5)
    sampled, at = sample_bits(waveform(bits))
    assert list(sampled[:len(bits)]) == list(bits)
    # each read lies 0.6 of a period after its rising edge
    assert at[0] == pytest.approx(T / 4 + 0.6 * T, rel=0.02)


def test_inverted_dout_gives_the_opposite_sign():
    bits = ideal_loop(0.3, 300)
    wave = waveform(bits)
    wave["dout"] = VDD - wave["dout"]
    sampled, _ = sample_bits(wave)
    assert np.mean(sampled[32:288]) == pytest.approx(-np.mean(bits[32:288]))


@pytest.mark.parametrize("u", [0.3, -0.5])
def test_mean_error_of_the_ideal_loop(u, tmp_path):
    bits = ideal_loop(u, 300)
    path = tmp_path / "mod_wave.dat"
    write(path, waveform(bits, u=u))
    sampled, _ = sample_bits(read_waveform(path))
    error, mean = mean_error(sampled, u, 32, 256)
    assert mean == pytest.approx(np.mean(bits[32:288]))
    assert error < 0.01
    # a factor of 2 on the input, or the wrong sign, is seen
    assert mean_error(sampled, 2 * u, 32, 256)[0] > 0.2
    assert mean_error(sampled, -u, 32, 256)[0] > 0.5


def test_half_supply_threshold_follows_the_supply():
    bits = np.array([1, -1] * 20)
    wave = waveform(bits, vdd=1.62)
    sampled, _ = sample_bits(wave)
    assert list(sampled[:len(bits)]) == list(bits)


def test_too_few_bits_fail():
    with pytest.raises(BadWaveform):
        mean_error(np.ones(100), 0.3, 32, 256)


def test_missing_file_fails(tmp_path):
    with pytest.raises(BadWaveform):
        read_waveform(tmp_path / "absent.dat")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("time clk dout vdd y1 y2 u\n0 1 2 3\n1 x 3 4 5 6 7\n")
    with pytest.raises(BadWaveform):
        read_waveform(path)


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "cols.dat"
    path.write_text("time clk dout\n0 0 0\n1 1 1\n")
    with pytest.raises(BadWaveform):
        read_waveform(path)


def test_no_clock_fails():
    wave = waveform(np.ones(20))
    wave["clk"] = np.zeros_like(wave["clk"])
    with pytest.raises(BadWaveform):
        sample_bits(wave)


def ideal_states(u, n, vref=0.8):
    """Bits and y1 (volts, before each cycle) of the ideal loop."""
    y1 = y2 = 0.0
    bits, states = [], []
    for _ in range(n + 1):
        v = 1 if y2 >= 0 else -1
        bits.append(v)
        states.append(y1 * vref)
        y1, y2 = y1 + 0.25 * (u - v), y2 + 0.5 * y1 - 0.25 * v
    return np.array(bits), np.array(states)


@pytest.mark.parametrize("u", [0.3, -0.55])
def test_unquantised_error_of_the_ideal_loop_is_zero(u):
    bits, y1 = ideal_states(u, 300)
    error = unquantised_error(bits, y1[32], y1[288], u, 0.25, 0.8, 32, 256)
    assert abs(error) < 1e-12
    # the quantised mean alone is off by far more
    assert abs(np.mean(bits[32:288]) - u) > 100 * abs(error)


def test_unquantised_error_known_window():
    # eight bits of mean 0.25 and a y1 rise of 0.08 V give exactly u = 0.3
    bits = np.array([1, 1, 1, -1, 1, -1, 1, -1])
    assert unquantised_error(bits, 0.0, 0.08, 0.3, 0.25, 0.8, 0, 8) == pytest.approx(0.0, abs=1e-12)
    # a factor of 2 in a1, and y1's ends swapped, are both seen
    assert unquantised_error(bits, 0.0, 0.08, 0.3, 0.5, 0.8, 0, 8) == pytest.approx(-0.025)
    assert unquantised_error(bits, 0.08, 0.0, 0.3, 0.25, 0.8, 0, 8) == pytest.approx(-0.1)


def test_unquantised_error_bad_input_fails():
    with pytest.raises(BadWaveform):
        unquantised_error(np.ones(10), 0.0, 0.0, 0.3, 0.25, 0.8, 32, 256)
    with pytest.raises(BadWaveform):
        unquantised_error(np.ones(300), 0.0, 0.0, 0.3, 0.0, 0.8, 32, 256)


def test_missing_y1_column_fails():
    wave = waveform(np.ones(20))
    del wave["y1"]
    with pytest.raises(BadWaveform):
        held_value(wave, "y1", [1e-6])


def test_decisions_against_y2_counts_one_outlier():
    y2 = np.linspace(-0.05, 0.05, 101)
    bits = np.where(y2 >= 0, 1, -1)
    bits[90] = -1
    count, largest, level = decisions_against(bits, y2, 0, 101, 0.02)
    assert count == 1
    assert largest == pytest.approx(0.04, abs=2e-4)
    assert abs(level) < 2e-4


def test_an_offset_comparator_is_not_counted():
    y2 = np.linspace(-0.05, 0.05, 101)
    bits = np.where(y2 >= 0.015, 1, -1)
    count, largest, level = decisions_against(bits, y2, 0, 101, 0.02)
    assert count == 0
    assert 0.014 <= level <= 0.0151
    assert largest < 0.002


def test_decisions_against_y2_none():
    y2 = np.array([0.1, -0.1, 0.3])
    count, largest, level = decisions_against(np.array([1, -1, 1]), y2, 0, 3, 0.02)
    assert (count, largest) == (0, 0.0)
    assert abs(level) < 1e-9


def test_decisions_against_y2_too_few_fail():
    with pytest.raises(BadWaveform):
        decisions_against(np.array([1, -1]), np.array([0.1, -0.1]), 1, 2, 0.02)


def flipped(wave, cycle, share):
    """The waveform with DOUT inverted from share of a period after CLK rise `cycle` until the next
    decision, 50 ns after the next rise."""
    time = wave["time"]
    start, end = T / 4 + (cycle + share) * T, T / 4 + (cycle + 1) * T + 50e-9
    span = (time >= start) & (time < end)
    dout = wave["dout"].copy()
    dout[span] = VDD - dout[span]
    return dict(wave, dout=dout)


def test_latch_changes_none_in_a_clean_stream():
    print("clean stream: no change outside the decision window")
    wave = waveform(ideal_loop(0.3, 40))
    edges = rising_edges(wave["time"], wave["clk"], 0.5 * VDD)
    assert latch_changes(wave, edges, 0.5e-6, 4, 32) == 0


def test_latch_change_at_the_reset_is_counted():
    print("DOUT flips at CLK's fall in cycle 10")
    wave = flipped(waveform(ideal_loop(0.3, 40)), 10, 0.5)
    edges = rising_edges(wave["time"], wave["clk"], 0.5 * VDD)
    assert latch_changes(wave, edges, 0.5e-6, 4, 32) == 1


def test_latch_changes_two_cycles_and_outside_the_count():
    print("flips in cycles 8 and 20 counted, one in cycle 2 (before the window) not")
    wave = waveform(ideal_loop(-0.5, 40))
    for cycle in (2, 8, 20):
        wave = flipped(wave, cycle, 0.5)
    edges = rising_edges(wave["time"], wave["clk"], 0.5 * VDD)
    assert latch_changes(wave, edges, 0.5e-6, 4, 32) == 2


def test_latch_change_inside_the_decision_window_is_not_counted():
    print("a late decision 300 ns after CLK rises lies inside a 500 ns window")
    wave = waveform(ideal_loop(0.3, 40), delay=300e-9)
    edges = rising_edges(wave["time"], wave["clk"], 0.5 * VDD)
    assert latch_changes(wave, edges, 0.5e-6, 4, 32) == 0
    assert latch_changes(wave, edges, 0.1e-6, 4, 32) > 0


def test_latch_changes_too_few_edges_fail():
    wave = waveform(ideal_loop(0.3, 10))
    edges = rising_edges(wave["time"], wave["clk"], 0.5 * VDD)
    with pytest.raises(BadWaveform):
        latch_changes(wave, edges, 0.5e-6, 4, 32)
