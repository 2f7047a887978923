"""Model agreement bench"""
import os
import sys
from pathlib import Path

import numpy as np

from model import characterise, run_model

TCLK = 1 / 256e3
GRID = 32
SETTLE = 16
MEASURED = 64
A1 = 0.25
# the transistors' residual against the ideal step: far above this, y1 is read out of step with u, v
ALIGNED = 0.3


def transistor_cycles(wave, cycles=SETTLE + MEASURED):
    """y1 at the end of each p2, u at its sampling instant and v of each cycle, on the tclk/32 grid."""
    data = np.genfromtxt(wave, names=True)
    step = data["time"][1] - data["time"][0]
    if abs(step - TCLK / GRID) > 1e-3 * TCLK / GRID:
        raise RuntimeError(f"{wave}: grid step {step}, expected tclk/{GRID}")
    first = GRID // 4
    if len(data) < first + GRID * cycles + 1:
        raise RuntimeError(f"{wave}: {len(data)} rows, too few for {cycles} cycles")
    rise = first + GRID * np.arange(cycles + 1)
    half = data["vdd"][-1] / 2
    y1_end = data["y1"][rise[1:] - 1]
    u = data["u"][rise[:-1] + GRID // 2]
    v = np.where(data["dout"][rise[:-1] + GRID // 2] > half, 1.0, -1.0)
    return y1_end, u, v


def step_error(compiled, folder, y1, u, v, params, vref, settle=SETTLE):
    """The transistors' rms one-cycle residual of int1 and the model's rms miss of it, cycles
    settle on, with the model fed the transistors' own y1[n], u[n], v[n] and v[n-1]."""
    n = np.arange(settle, len(y1))
    y1_before = y1[n - 1]
    ideal = A1 * vref * (u[n] - v[n])
    y1_model = run_model.steps(compiled, folder, y1_before, u[n], v[n], params, name="steps",
                               v_last=v[n - 1], complete=True)
    residual = y1[n] - y1_before - ideal
    rms_residual = float(np.sqrt(np.mean(residual ** 2)))
    if rms_residual > ALIGNED * float(np.sqrt(np.mean(ideal ** 2))):
        raise RuntimeError(f"the transistors' residual is {rms_residual * 1e3:.3f} mV rms against an "
                           f"ideal step of {np.sqrt(np.mean(ideal ** 2)) * 1e3:.1f} mV: y1 is not "
                           f"aligned with u and v")
    miss = float(np.sqrt(np.mean((y1_model - y1_before - ideal - residual) ** 2)))
    return rms_residual, miss


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vref = float(os.environ["SIGNOFF_VREF"])
    params = characterise.measure(folder)

    # transistors: the whole modulator, -6 dBFS at 1 kHz
    header, netlist, leaves = characterise.signoff_context()
    work = folder / "transistors"
    characterise.run_spice("model/agree_mod.sp", work, ["idd_ua"], header, netlist, leaves)
    y1_tr, u_tr, v_tr = transistor_cycles(work / "mod_wave.dat")

    # model: the same tone and cycles, noise off as in the transient
    compiled = run_model.compile_model(folder / "model")
    stimulus = {"u_dc": 0.0, "u_amp": 0.5, "u_freq": 1000.0, "noise_on": 0, "seed": 1}
    model = run_model.run(compiled, folder / "model", SETTLE + MEASURED, {**params, **stimulus},
                          name="agree", complete=True)
    window = slice(SETTLE, SETTLE + MEASURED)
    rms_tr = float(np.sqrt(np.mean(y1_tr[window] ** 2)))
    rms_model = float(np.sqrt(np.mean(model["y1"][window] ** 2)))
    print(f"bits differing from the model's: {int(np.sum(model['v'][window] != v_tr[window]))} of {MEASURED}")
    print(f"y1 rms: transistors {rms_tr:.5f} V, model {rms_model:.5f} V")
    print(f"int1_rms_error_pct = {100 * abs(rms_model - rms_tr) / rms_tr:.3f}")

    # one-cycle residuals from the transistors' own states (design review R22)
    rms_residual, miss = step_error(compiled, folder / "model", y1_tr, u_tr, v_tr,
                                    {**params, **stimulus}, vref)
    print(f"residual rms: transistors {rms_residual * 1e3:.4f} mV, model miss {miss * 1e3:.4f} mV")
    print(f"step_error_pct = {100 * miss / rms_residual:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, KeyError, ValueError) as error:
        print(f"model_agree: {error}", file=sys.stderr)
        sys.exit(1)
