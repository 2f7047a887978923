"""Model SNDR bench"""
import os
import sys
from pathlib import Path

from measure import spectrum
from model import characterise, run_model

FS = 256e3
CYCLES = 65536
WARMUP = 256
TONE_BIN = 77
AMPLITUDE = 0.5


def sndr(compiled, folder, params, name):
    stimulus = {"u_dc": 0.0, "u_amp": AMPLITUDE, "u_freq": TONE_BIN * FS / CYCLES, "seed": 1}
    trace = run_model.run(compiled, folder, CYCLES + WARMUP, {**params, **stimulus}, name=name)
    return spectrum.analyse(trace["v"][WARMUP:], fs=FS, tone_bin=TONE_BIN).sndr_db


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    params = characterise.measure(folder)
    for key, value in params.items():
        print(f"param {key} {value:.6g}")

    # the figure, then the same run without noise to show what dominates
    compiled = run_model.compile_model(folder / "model")
    full = sndr(compiled, folder / "model", {**params, "noise_on": 1}, "sndr")
    quiet = sndr(compiled, folder / "model", {**params, "noise_on": 0}, "sndr_quiet")
    print(f"sndr_db = {full:.2f}")
    print(f"sndr_noiseless_db = {quiet:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, KeyError, ValueError) as error:
        print(f"model_sndr: {error}", file=sys.stderr)
        sys.exit(1)
