"""Characterisation and agreement tests"""

import math

import numpy as np
import pytest

from model import bench_agree, characterise, run_model
from model.run_model import ModelError

VREF = 0.8
BITS = [1, -1, -1, 1] * 4
STIMULUS = {"u_dc": 0.0, "u_amp": 0.5, "u_freq": 1000.0, "noise_on": 0, "seed": 1}


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("agree")
    return run_model.compile_model(folder), folder


def hold_cycles(a1_gain, step0, isi, a2_gain, c2_gain, step2, y1_start=0.013, y2_start=-0.021):
    """char_int's figures for blocks that follow the difference equations exactly."""
    figures = {"y1_end_7": y1_start, "y2_end_7": y2_start}
    for n in range(8, 16):
        y1, y2 = figures[f"y1_end_{n - 1}"], figures[f"y2_end_{n - 1}"]
        figures[f"y1_end_{n}"] = y1 - a1_gain * BITS[n] * VREF + step0 + isi * (BITS[n] - BITS[n - 1])
        figures[f"y2_end_{n}"] = y2 + a2_gain * y1 - c2_gain * BITS[n] * VREF + step2
    figures["int1_start"], figures["int2_start"] = figures["y1_end_15"], figures["y2_end_15"]
    figures["int1_final"] = figures["int1_start"] + 2 * a1_gain * VREF + step0 + isi * (-1 - BITS[15])
    figures["int2_final"] = figures["int2_start"] + a2_gain * figures["int1_start"] + c2_gain * VREF + step2
    return figures


def synthetic_figures():
    step = hold_cycles(0.2513 * 0.9998, -1.7e-3, 0.31e-3, 0.497 * 0.9997, 0.2481 * 0.9997, 0.4e-3)
    step.update({"int_t": 1.93e-6, "samp_t": 1.88e-6, "int1_jump_v": -0.61, "int2_jump_v": -0.16,
                 "int1_slew": 1.35e6, "int2_slew": 0.8e6, "int1_tau": 59e-9, "int2_tau": 150e-9,
                 "int1_swing": -1.62, "int2_swing": 1.55})
    return {
        "ota1_ac": {"dc_gain_db": 20 * math.log10(0.9998 * 1.25 / 0.0002), "offset_mv": 1.2},
        "ota2_ac": {"dc_gain_db": 20 * math.log10(0.9997 * 1.75 / 0.0003)},
        "ron_sw": {"ron_boot_max_kohm": 2.5, "ron_vcm_kohm": 1.0},
        "char_int": step,
        "char_noise": {"band_in_rms": 9e-6, "p2_ci_rms": 0.25 * 40e-6, "p1_cs_rms": 30e-6,
                       "p2_ci2_rms": 0.5 * 60e-6, "p1_cs2_rms": 80e-6, "p1_cd2_rms": 2 * 45e-6},
    }


FREQ = np.logspace(np.log10(20), 3, 17)
FLICKER = (FREQ, 9.7e-12 / FREQ + 2.5e-15)


# int1's and int2's steps

def test_int1_steps_return_the_given_a1_step_and_bit_change_step():
    gain = 0.9998
    for isi in (0.31e-3, -0.31e-3):
        figures = hold_cycles(0.2513 * gain, -1.7e-3, isi, 0.5, 0.25, 0.0)
        a1, step0, fitted_isi = characterise.int1_steps(figures, VREF, gain)
        print(f"int1: a1 {a1:.6f}, step {step0 * 1e3:.4f} mV, bit change {fitted_isi * 1e3:.4f} mV")
        assert a1 == pytest.approx(0.2513, abs=1e-9)
        assert step0 == pytest.approx(-1.7e-3, abs=1e-12)
        assert fitted_isi == pytest.approx(isi, abs=1e-12)


def test_int2_steps_return_the_given_a2_and_c2():
    gain = 0.9997
    figures = hold_cycles(0.25, 0.0, 0.0, 0.497 * gain, 0.2481 * gain, 0.4e-3)
    a2, c2 = characterise.int2_steps(figures, VREF, gain)
    print(f"int2: a2 {a2:.6f}, c2 {c2:.6f}")
    assert a2 == pytest.approx(0.497, abs=1e-9)
    assert c2 == pytest.approx(0.2481, abs=1e-9)


# noise

def test_flicker_fit_returns_kf_and_white_of_the_table():
    kf, white = characterise.flicker_fit(*FLICKER)
    assert kf == pytest.approx(9.7e-12, rel=1e-9)
    assert white == pytest.approx(2.5e-15, rel=1e-6)


def test_flicker_fit_reads_the_noise_file(tmp_path):
    path = tmp_path / "ota1_noise.dat"
    np.savetxt(path, np.column_stack(FLICKER))
    kf, white = characterise.flicker_fit(*characterise.noise_table(path))
    assert kf == pytest.approx(9.7e-12, rel=1e-6)
    with pytest.raises(RuntimeError, match="negative"):
        characterise.flicker_fit(FREQ, 2.5e-15 - 1e-13 / FREQ)


def test_noise_is_referred_to_the_input_through_a1():
    # 3 uV on Cs1 and 1 uV on Ci1, which a1 = 1/4 refers to 4 uV at the input
    assert characterise.input_noise(3e-6, 1e-6, 0.25) == pytest.approx(5e-6, rel=1e-12)
    assert characterise.input_noise(0.0, 1e-6, 0.5) == pytest.approx(2e-6, rel=1e-12)


def test_int2_noise_is_referred_to_y1():
    # Cs2 alone; Cd2 through c2/a2 = 1/2; Ci2 through 1/a2 = 2
    assert characterise.int2_noise(3e-6, 0.0, 0.0, 0.5, 0.25) == pytest.approx(3e-6, rel=1e-12)
    assert characterise.int2_noise(0.0, 8e-6, 0.0, 0.5, 0.25) == pytest.approx(4e-6, rel=1e-12)
    assert characterise.int2_noise(0.0, 0.0, 2e-6, 0.5, 0.25) == pytest.approx(4e-6, rel=1e-12)
    assert characterise.int2_noise(3e-6, 0.0, 2e-6, 0.5, 0.25) == pytest.approx(5e-6, rel=1e-12)


# the parameters together

def test_parameters_from_known_figures():
    params = characterise.parameters(synthetic_figures(), FLICKER, VREF)
    assert params["a1"] == pytest.approx(0.2513, abs=1e-6)
    assert params["a2"] == pytest.approx(0.497, abs=1e-6)
    assert params["c2"] == pytest.approx(0.2481, abs=1e-6)
    assert params["int1_offset"] == pytest.approx(1.2e-3, rel=1e-12)
    assert params["int1_qinj"] == pytest.approx(-1.7e-3 + params["a1"] * 1.2e-3, abs=1e-9)
    assert params["int1_isi"] == pytest.approx(0.31e-3, abs=1e-9)
    assert params["int1_jump"] == pytest.approx(-0.61 / (params["a1"] * 2 * VREF), rel=1e-12)
    assert params["int2_jump"] == pytest.approx(-0.16 / (params["c2"] * VREF), rel=1e-12)
    assert params["int1_swing"] == 1.62 and params["int2_swing"] == 1.55
    assert params["samp_tau"] == pytest.approx(3.5e3 * characterise.CS1, rel=1e-12)
    assert params["samp_t"] == 1.88e-6 and params["int1_t"] == 1.93e-6
    assert params["noise_in_rms"] == pytest.approx(math.sqrt(30e-6 ** 2 + (10e-6 / params["a1"]) ** 2), rel=1e-12)
    assert params["flicker_in_kf"] == pytest.approx(9.7e-12, rel=1e-9)
    int2 = math.sqrt(80e-6 ** 2 + (params["c2"] / params["a2"] * 90e-6) ** 2 + (30e-6 / params["a2"]) ** 2)
    assert params["noise_int2_rms"] == pytest.approx(int2, rel=1e-12)


def test_parameters_give_every_model_key_but_the_stimulus(model):
    compiled, folder = model
    params = characterise.parameters(synthetic_figures(), FLICKER, VREF)
    assert not set(params) & {"fs", "u_dc", "u_amp", "u_freq", "noise_on", "seed"}
    trace = run_model.run(compiled, folder, 50, {**params, **STIMULUS}, name="complete", complete=True)
    assert len(trace["v"]) == 50


@pytest.mark.parametrize("key", sorted(characterise.parameters(synthetic_figures(), FLICKER, VREF)))
def test_characterised_run_with_a_parameter_missing_fails(model, key):
    compiled, folder = model
    params = characterise.parameters(synthetic_figures(), FLICKER, VREF)
    del params[key]
    with pytest.raises(ModelError, match=rf"gives no {key}\b"):
        run_model.run(compiled, folder, 10, {**params, **STIMULUS}, name="missing", complete=True)
    with pytest.raises(ModelError, match=rf"gives no {key}\b"):
        run_model.steps(compiled, folder, [0.0], [0.5], [1.0], {**params, **STIMULUS}, name="missing_steps",
                        complete=True)


def test_characterised_run_needs_a_params_file(model):
    compiled, folder = model
    with pytest.raises(ModelError, match="needs its parameters"):
        run_model.run(compiled, folder, 10, None, name="none", complete=True)


# model_agree's cycle alignment and step error

def nominal(**changes):
    """A characterised parameter set with the tone of model_agree."""
    return {**characterise.parameters(synthetic_figures(), FLICKER, VREF), **STIMULUS, **changes}


def write_wave(path, trace, shift=0):
    """A waveform on the tclk/32 grid as mod_common writes it, from a model trace; shift moves y1
    by whole cycles against u and v."""
    grid, first = bench_agree.GRID, bench_agree.GRID // 4
    cycles = len(trace["v"])
    rows = first + grid * (cycles + 1) + 4
    index = np.arange(rows)
    cycle = np.clip((index - first) // grid, 0, cycles - 1)
    # y1 is read on the last row of each cycle, u and the bit half a cycle after its start
    y1_row = np.clip((index - first + 1) // grid - 1, 0, cycles - 1)
    y1 = np.roll(trace["y1"], shift)[y1_row]
    columns = {
        "time": index * bench_agree.TCLK / grid,
        "clk": np.where((index - first) % grid < grid // 2, 1.8, 0.0),
        "dout": np.where(trace["v"][cycle] > 0, 1.8, 0.0),
        "vdd": np.full(rows, 1.8),
        "y1": y1,
        "y2": np.zeros(rows),
        "u": trace["u"][cycle],
    }
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())), fmt="%.17g")
    return path


def test_the_models_own_trace_gives_no_step_error(model, tmp_path):
    compiled, folder = model
    cycles = bench_agree.SETTLE + bench_agree.MEASURED
    trace = run_model.run(compiled, folder, cycles, nominal(), name="own")
    y1, u, v = bench_agree.transistor_cycles(write_wave(tmp_path / "mod_wave.dat", trace))
    assert np.array_equal(v, trace["v"]) and np.allclose(u, trace["u"], atol=1e-15)
    rms, miss = bench_agree.step_error(compiled, folder, y1, u, v, nominal(), VREF)
    print(f"own trace: residual {rms * 1e3:.4f} mV rms, miss {miss * 1e3:.3g} mV")
    assert rms > 0.2e-3
    assert miss < 1e-12


@pytest.mark.parametrize("shift", [1, -1])
def test_a_one_cycle_shift_is_flagged(model, tmp_path, shift):
    compiled, folder = model
    trace = run_model.run(compiled, folder, bench_agree.SETTLE + bench_agree.MEASURED, nominal(), name="shift")
    y1, u, v = bench_agree.transistor_cycles(write_wave(tmp_path / "mod_wave.dat", trace, shift))
    with pytest.raises(RuntimeError, match="not aligned"):
        bench_agree.step_error(compiled, folder, y1, u, v, nominal(), VREF)


def test_a_model_with_tau_times_10_for_the_transistors_misses_by_over_10_pct(model):
    compiled, folder = model
    cycles = bench_agree.SETTLE + bench_agree.MEASURED
    slow = run_model.run(compiled, folder, cycles, nominal(int1_tau=10 * 59e-9), name="tau10")
    rms, miss = bench_agree.step_error(compiled, folder, slow["y1"], slow["u"], slow["v"], nominal(), VREF)
    print(f"tau x 10: step error {100 * miss / rms:.1f} %")
    assert 100 * miss / rms > 10


def test_step_error_is_the_share_of_the_residual_left(model):
    compiled, folder = model
    # transistors with only a bit-change step of 0.4 mV, a model with half of it: 50 % left
    ideal = nominal(a1=0.25, int1_a0=1e9, int1_tau=1e-12, int1_slew=1e12, int1_swing=10, int1_offset=0,
                    int1_qinj=0, samp_tau=1e-12)
    transistors = run_model.run(compiled, folder, 200, {**ideal, "int1_isi": 0.4e-3}, name="isi_full")
    rms, miss = bench_agree.step_error(compiled, folder, transistors["y1"], transistors["u"], transistors["v"],
                                       {**ideal, "int1_isi": 0.2e-3}, VREF)
    assert 100 * miss / rms == pytest.approx(50.0, rel=1e-5)
    rms, miss = bench_agree.step_error(compiled, folder, transistors["y1"], transistors["u"], transistors["v"],
                                       {**ideal, "int1_isi": -0.4e-3}, VREF)
    assert 100 * miss / rms == pytest.approx(200.0, rel=1e-5)
