"""Model tests"""

import math
import subprocess

import numpy as np
import pytest

from model import run_model
from model.run_model import ModelError

FS = 256e3
VREF = 0.8
A1, A2, C2 = 0.25, 0.5, 0.25

IDEAL = {"noise_on": 0, "int1_a0": 1e9, "int2_a0": 1e9, "int1_tau": 1e-12, "int2_tau": 1e-12,
         "int1_slew": 1e12, "int2_slew": 1e12, "int1_swing": 10, "int2_swing": 10,
         "int1_offset": 0, "int2_offset": 0, "comp_offset": 0, "samp_tau": 1e-12, "int1_isi": 0}
TONE = {"u_dc": 0.05, "u_amp": 0.6, "u_freq": 1500.0}

DOUT_BENCH = """`timescale 1ns / 1ps
module dout_bench;
  logic clk = 1'b0;
  logic dout;
  realtime rise = 0;
  string bits_file;
  integer bits;
  ansa_model model (.clk, .dout);
  always #1953.125 clk = ~clk;
  initial begin
    if (!$value$plusargs("bits=%s", bits_file)) $fatal(1, "no +bits");
    bits = $fopen(bits_file, "w");
  end
  always @(posedge clk) rise = $realtime;
  always @(dout)
    if ($realtime > 0 && ($realtime - rise < 99.999 || $realtime - rise > 100.001))
      $fatal(1, "dout moved %0t after the rising edge", $realtime - rise);
  always @(negedge clk) $fwrite(bits, "%0d\\n", dout);
endmodule
"""


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return run_model.compile_model(folder), folder


def previous(y):
    """y[n] for each line, from the y[n+1] that the trace holds (the loop starts at 0)."""
    return np.concatenate([[0.0], y[:-1]])


def loop_equations(cycles, a0, u_dc, u_amp, u_freq, comp_offset=0.0, int2_offset=0.0):
    """The loop's difference equations with the charge-conservation leak of each integrator."""
    p1, g1 = (a0 + 1) / (a0 + 1 + A1), a0 / (a0 + 1 + A1)
    p2, g2 = (a0 + 1) / (a0 + 1 + A2 + C2), a0 / (a0 + 1 + A2 + C2)
    y1 = y2 = 0.0
    rows = []
    for n in range(cycles):
        v = 1.0 if y2 + comp_offset >= 0 else -1.0
        u = u_dc + u_amp * math.sin(2 * math.pi * u_freq * n / FS)
        step2 = A2 * y1 - C2 * VREF * v - (A2 + C2) * int2_offset
        y1, y2 = p1 * y1 + g1 * A1 * (u - v) * VREF, p2 * y2 + g2 * step2
        rows.append((u, v, y1, y2))
    return dict(zip(("u", "v", "y1", "y2"), np.array(rows).T))


def psd(x, segment):
    """One-sided PSD (unit^2/Hz) by averaged Hann periodograms of half-overlapped segments."""
    window = np.hanning(segment)
    starts = range(0, len(x) - segment + 1, segment // 2)
    power = np.mean([np.abs(np.fft.rfft((x[s:s + segment] - x[s:s + segment].mean()) * window)) ** 2
                     for s in starts], axis=0)
    return np.fft.rfftfreq(segment, 1 / FS), 2 * power / (FS * np.sum(window ** 2))


# ideal loop

def test_free_run_follows_the_loop_equations(model):
    compiled, folder = model
    cycles = 600
    trace = run_model.run(compiled, folder, cycles, {**IDEAL, **TONE}, name="ideal")
    expected = loop_equations(cycles, 1e9, **TONE)
    assert np.all(trace["n"] == np.arange(cycles))
    assert np.array_equal(trace["v"], expected["v"])
    assert np.max(np.abs(trace["u"] - expected["u"])) < 1e-12
    assert np.max(np.abs(trace["y1"] - expected["y1"])) < 1e-9
    assert np.max(np.abs(trace["y2"] - expected["y2"])) < 1e-9
    # both outputs move, and both signs of v occur
    assert np.ptp(trace["y1"]) > 0.3 and np.ptp(trace["y2"]) > 0.2
    assert 0.3 < np.mean(trace["v"] > 0) < 0.7


def test_comparator_and_int2_offsets(model):
    compiled, folder = model
    offsets = {"comp_offset": 0.03, "int2_offset": 2e-3}
    trace = run_model.run(compiled, folder, 600, {**IDEAL, **TONE, **offsets}, name="offsets")
    expected = loop_equations(600, 1e9, **TONE, **offsets)
    assert np.array_equal(trace["v"], expected["v"])
    assert np.max(np.abs(trace["y2"] - expected["y2"])) < 1e-9
    # the comparator decides on y2 + comp_offset
    decided = np.where(previous(trace["y2"]) + 0.03 >= 0, 1, -1)
    assert np.array_equal(trace["v"], decided)


def test_ideal_step_is_a1_times_the_input_less_the_decision(model):
    compiled, folder = model
    y1 = np.array([0.0, 0.3, -0.2, 0.1])
    u = np.array([1.0, 0.0, -0.5, 0.25])
    v = np.array([-1.0, 1.0, -1.0, 1.0])
    result = run_model.steps(compiled, folder, y1, u, v, IDEAL, name="ideal_steps")
    assert result == pytest.approx(y1 + A1 * (u - v) * VREF, abs=1e-8)


# step mode

def test_step_mode_repeats_the_free_runs_steps(model):
    compiled, folder = model
    slow = {"noise_on": 0, "int1_a0": 300, "int1_tau": 150e-9, "int1_slew": 0.4e6,
            "int1_offset": 2e-3, "int1_qinj": 1e-3, "int1_swing": 0.5, "int1_isi": 0.3e-3}
    trace = run_model.run(compiled, folder, 300, slow, name="slow")
    stepped = run_model.steps(compiled, folder, trace["y1"][:-1], trace["u"][1:], trace["v"][1:],
                              slow, name="slow_steps", v_last=trace["v"][:-1])
    assert np.max(np.abs(stepped - trace["y1"][1:])) < 1e-12
    # the slow block leaves a residual of millivolts, so the comparison is not trivial
    residual = trace["y1"] - previous(trace["y1"]) - A1 * (trace["u"] - trace["v"]) * VREF
    assert np.max(np.abs(residual)) > 1e-3


# leak

def test_finite_gain_gives_the_leak_pole(model):
    compiled, folder = model
    a0 = 200.0
    pole, gain = (a0 + 1) / (a0 + 1 + A1), a0 / (a0 + 1 + A1)
    trace = run_model.run(compiled, folder, 400, {**IDEAL, **TONE, "int1_a0": a0}, name="leak")
    design = np.column_stack([previous(trace["y1"]), A1 * (trace["u"] - trace["v"]) * VREF])
    (fit_pole, fit_gain), *_ = np.linalg.lstsq(design, trace["y1"], rcond=None)
    assert fit_pole == pytest.approx(pole, abs=1e-9)
    assert fit_gain == pytest.approx(gain, abs=1e-9)
    # with u = v only the pole acts
    held = run_model.steps(compiled, folder, [0.4, -0.3], [1.0, -1.0], [1.0, -1.0],
                           {**IDEAL, "int1_a0": a0}, name="leak_steps")
    assert held == pytest.approx([0.4 * pole, -0.3 * pole], abs=1e-12)


# slew and settling

SLOW_SLEW = {**IDEAL, "int1_a0": 1e9, "int1_tau": 200e-9, "int1_slew": 0.5e6, "int1_t": 1.9e-6,
             "int1_jump": -0.6}


def test_slew_then_exponential_by_hand(model):
    compiled, folder = model
    # y1 = 0, u = +1, v = -1: ideal step 0.25 x 2 x 0.8 = 0.4 V; the jump puts the output at
    # -0.24 V, 0.64 V from the target; slew tau = 0.1 V, so it slews until
    # t0 = 0.64 / 0.5e6 - 200e-9 = 1.08 us and then settles for 0.82 us = 4.1 tau
    expected = 0.4 - 0.1 * math.exp(-4.1)
    result = run_model.steps(compiled, folder, [0.0], [1.0], [-1.0], SLOW_SLEW, name="slew")
    assert result[0] == pytest.approx(expected, abs=1e-9)
    assert 0.4 - result[0] == pytest.approx(1.657e-3, rel=1e-3)


def test_slew_alone_when_t0_passes_the_phase(model):
    compiled, folder = model
    # slew 0.2e6: t0 = 3.0 us > 1.9 us, so y1 = -0.24 + 0.2e6 x 1.9e-6
    result = run_model.steps(compiled, folder, [0.0], [1.0], [-1.0],
                             {**SLOW_SLEW, "int1_slew": 0.2e6}, name="slew_only")
    assert result[0] == pytest.approx(0.14, abs=1e-9)


def test_small_step_settles_linearly_and_large_one_clips(model):
    compiled, folder = model
    # u - v = 0.25: step 0.05 V, distance 0.08 V < 0.1 V, so exponential over 9.5 tau
    small = run_model.steps(compiled, folder, [0.0], [-0.75], [-1.0], SLOW_SLEW, name="linear")
    assert small[0] == pytest.approx(0.05 - 0.08 * math.exp(-9.5), abs=1e-9)
    clipped = run_model.steps(compiled, folder, [0.0, 0.0], [1.0, -1.0], [-1.0, 1.0],
                              {**IDEAL, "int1_swing": 0.3}, name="clip")
    assert clipped == pytest.approx([0.3, -0.3], abs=1e-12)


def test_a_change_of_the_bit_adds_its_step(model):
    compiled, folder = model
    same = run_model.steps(compiled, folder, [0.0], [0.5], [1.0], {**IDEAL, "int1_isi": 0.4e-3},
                           name="isi_same", v_last=[1.0])
    change = run_model.steps(compiled, folder, [0.0], [0.5], [1.0], {**IDEAL, "int1_isi": 0.4e-3},
                             name="isi_change", v_last=[-1.0])
    assert change[0] - same[0] == pytest.approx(0.8e-3, abs=1e-9)


def test_offset_and_injection_are_constant_steps(model):
    compiled, folder = model
    result = run_model.steps(compiled, folder, [0.1], [1.0], [1.0],
                             {**IDEAL, "int1_offset": 4e-3, "int1_qinj": 1.5e-3}, name="offset")
    assert result[0] == pytest.approx(0.1 - A1 * 4e-3 + 1.5e-3, abs=1e-9)


# dout

def test_dout_follows_v_100_ns_after_the_rising_edge(model, tmp_path):
    compiled, folder = model
    bench = tmp_path / "dout_bench.sv"
    bench.write_text(DOUT_BENCH)
    subprocess.run(["iverilog", "-g2012", "-s", "dout_bench", "-o", str(tmp_path / "dout.vvp"),
                    str(bench), str(run_model.SOURCE)], check=True)
    cycles = 200
    trace_file, bits_file = tmp_path / "dout.trace", tmp_path / "bits.txt"
    run_model.write_params({**IDEAL, **TONE}, tmp_path / "dout.params")
    result = subprocess.run(["vvp", "-n", str(tmp_path / "dout.vvp"),
                             f"+params={tmp_path / 'dout.params'}", f"+trace={trace_file}",
                             f"+cycles={cycles}", f"+bits={bits_file}"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    trace = run_model.read_trace(trace_file, cycles)
    bits = np.loadtxt(bits_file)
    # the run stops at the last rising edge, before that cycle's falling edge
    assert len(bits) == cycles - 1
    assert np.array_equal(2 * bits - 1, trace["v"][:-1])


# noise

def test_white_noise_at_int1_has_its_rms(model):
    compiled, folder = model
    trace = run_model.run(compiled, folder, 4000,
                          {**IDEAL, **TONE, "noise_on": 1, "noise_in_rms": 1e-3, "flicker_in_kf": 0,
                           "noise_int2_rms": 0, "jitter_rms": 0}, name="white1")
    residual = trace["y1"] - previous(trace["y1"]) - A1 * (trace["u"] - trace["v"]) * VREF
    assert np.std(residual) / A1 == pytest.approx(1e-3, rel=0.05)
    assert abs(np.mean(residual) / A1) < 1e-4


def test_white_noise_at_int2_has_its_rms(model):
    compiled, folder = model
    trace = run_model.run(compiled, folder, 4000,
                          {**IDEAL, **TONE, "noise_on": 1, "noise_in_rms": 0, "flicker_in_kf": 0,
                           "noise_int2_rms": 1e-3, "jitter_rms": 0}, name="white2")
    y1 = previous(trace["y1"])
    assert np.max(np.abs(trace["y1"] - y1 - A1 * (trace["u"] - trace["v"]) * VREF)) < 1e-8
    residual = trace["y2"] - previous(trace["y2"]) - A2 * y1 + C2 * VREF * trace["v"]
    assert np.std(residual) / A2 == pytest.approx(1e-3, rel=0.05)


def test_jitter_moves_the_sample_in_time(model):
    compiled, folder = model
    freq, amp, jitter = 10e3, 0.5, 1e-7
    trace = run_model.run(compiled, folder, 4000,
                          {**IDEAL, "u_dc": 0, "u_amp": amp, "u_freq": freq, "noise_on": 1,
                           "noise_in_rms": 0, "flicker_in_kf": 0, "noise_int2_rms": 0,
                           "jitter_rms": jitter}, name="jitter")
    error = (trace["y1"] - previous(trace["y1"])) / (A1 * VREF) - (trace["u"] - trace["v"])
    slope = 2 * math.pi * freq * amp * np.cos(2 * math.pi * freq * trace["n"] / FS)
    steep = np.abs(slope) > 0.5 * 2 * math.pi * freq * amp
    assert np.std(error[steep] / slope[steep]) == pytest.approx(jitter, rel=0.05)


def test_flicker_noise_follows_kf_over_f(model):
    compiled, folder = model
    kf = 1e-8
    trace = run_model.run(compiled, folder, 65536,
                          {**IDEAL, **TONE, "noise_on": 1, "noise_in_rms": 0, "flicker_in_kf": kf,
                           "noise_int2_rms": 0, "jitter_rms": 0}, name="flicker")
    noise = (trace["y1"] - previous(trace["y1"])) / A1 - (trace["u"] - trace["v"]) * VREF
    freq, density = psd(noise, 8192)
    band = (freq >= 20) & (freq <= 1000)
    assert np.mean(density[band] * freq[band]) == pytest.approx(kf, rel=0.2)
    # slope of the log-log PSD: 0 for white noise, -2 for a random walk
    slope = np.polyfit(np.log(freq[band]), np.log(density[band]), 1)[0]
    assert -1.4 < slope < -0.6


def test_seed_repeats_and_another_seed_differs(model):
    compiled, folder = model
    first = run_model.run(compiled, folder, 2000, {"seed": 1}, name="seed1")
    again = run_model.run(compiled, folder, 2000, {"seed": 1}, name="seed1_again")
    other = run_model.run(compiled, folder, 2000, {"seed": 2}, name="seed2")
    quiet = run_model.run(compiled, folder, 2000, {"noise_on": 0}, name="quiet")
    assert np.array_equal(first["y1"], again["y1"]) and np.array_equal(first["v"], again["v"])
    assert np.max(np.abs(first["y1"] - other["y1"])) > 1e-6
    assert np.max(np.abs(first["y1"] - quiet["y1"])) > 1e-6


# failures

def test_unknown_parameter_fails(model):
    compiled, folder = model
    with pytest.raises(ModelError, match="unknown parameter int1_tua"):
        run_model.run(compiled, folder, 10, {"int1_tua": 50e-9}, name="unknown")


def test_missing_params_file_fails(model, tmp_path):
    compiled, folder = model
    with pytest.raises(ModelError, match="cannot open the params file"):
        run_model.run(compiled, folder, 10, tmp_path / "absent.params", name="absent")


def test_garbled_params_line_fails(model, tmp_path):
    compiled, folder = model
    path = tmp_path / "garbled.params"
    path.write_text("# corner\nint1_tau 60e-9\nint1_slew fast\n")
    with pytest.raises(ModelError, match="line 3"):
        run_model.run(compiled, folder, 10, path, name="garbled")


def test_nonpositive_time_constant_fails(model):
    compiled, folder = model
    with pytest.raises(ModelError, match="int1_tau must be positive"):
        run_model.run(compiled, folder, 10, {"int1_tau": 0}, name="zero_tau")


def test_params_file_with_comments_is_read(model, tmp_path):
    compiled, folder = model
    path = tmp_path / "commented.params"
    path.write_text("# ideal blocks\n\n" + "".join(f"{k} {v}   # set\n" for k, v in IDEAL.items()))
    from_file = run_model.run(compiled, folder, 100, path, name="commented")
    from_dict = run_model.run(compiled, folder, 100, IDEAL, name="dict")
    assert np.array_equal(from_file["y1"], from_dict["y1"])


def test_bad_step_input_fails(model):
    compiled, folder = model
    with pytest.raises(ModelError, match="v and v_last must hold"):
        run_model.steps(compiled, folder, [0.0], [0.5], [0.0], name="bad_v")
    with pytest.raises(ModelError, match="equal"):
        run_model.steps(compiled, folder, [0.0, 0.1], [0.5], [1.0], name="bad_length")


def test_nonfinite_parameter_is_refused(tmp_path):
    with pytest.raises(ModelError, match="not finite"):
        run_model.write_params({"int1_tau": float("nan")}, tmp_path / "nan.params")


@pytest.mark.parametrize("text, message", [
    ("n u v y1 y2\n0 0.1 1 0.2 0.3\n", "expected 2"),
    ("n u v y1 y2\n0 0.1 1 0.2 0.3\n1 0.1 1 nan 0.3\n", "nan"),
    ("n u v y1 y2\n0 0.1 1 0.2 0.3\n1 0.1 0 0.2 0.3\n", "other than"),
    ("n u v y1 y2\n0 0.1 1 0.2 0.3\n2 0.1 1 0.2 0.3\n", "count"),
    ("0 0.1 1 0.2 0.3\n1 0.1 1 0.2 0.3\n", "header"),
    ("n u v y1 y2\n0 0.1 1 0.2\n1 0.1 1 0.2 0.3\n", "trace"),
])
def test_bad_trace_fails(tmp_path, text, message):
    path = tmp_path / "bad.trace"
    path.write_text(text)
    with pytest.raises(ModelError, match=message):
        run_model.read_trace(path, 2)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(ModelError):
        run_model.read_trace(tmp_path / "absent.trace", 2)


def test_compile_error_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module ansa_model (input logic clk, output logic dout);\n  real x = ;\nendmodule\n")
    monkeypatch.setattr(run_model, "SOURCE", broken)
    with pytest.raises(ModelError, match="iverilog exited"):
        run_model.compile_model(tmp_path / "broken")
