"""Model SNDR against input level"""
import os
import sys
from pathlib import Path

import numpy as np

from measure import spectrum
from model import characterise, run_model
from model.bench_sndr import CYCLES, FS, TONE_BIN, WARMUP

LEVELS_DBFS = [-80, -60, -40, -30, -20, -12, -9, -6, -4, -3, -2, -1]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    params = characterise.measure(folder)
    compiled = run_model.compile_model(folder / "model")

    # one run a level, the same seed
    rows = []
    for level in LEVELS_DBFS:
        stimulus = {"u_dc": 0.0, "u_amp": 10 ** (level / 20), "u_freq": TONE_BIN * FS / CYCLES,
                    "seed": 1, "noise_on": 1}
        name = f"level{-level}"
        trace = run_model.run(compiled, folder / "model", CYCLES + WARMUP, {**params, **stimulus},
                              name=name)
        result = spectrum.analyse(trace["v"][WARMUP:], fs=FS, tone_bin=TONE_BIN)
        rows.append((level, result.sndr_db))
        print(f"level {level} dBFS: SNDR {result.sndr_db:.2f} dB")
        if level == -6:
            np.savetxt(folder / "trace.txt", np.column_stack([trace[k][WARMUP:] for k in run_model.COLUMNS]),
                       header=" ".join(run_model.COLUMNS), comments="", fmt="%.10g")
    np.savetxt(folder / "sweep.txt", rows, header="level_dbfs sndr_db", comments="", fmt="%.4f")

    # peak SNDR; dynamic range from the levels where SNDR follows the input (-20 dBFS and below)
    levels, sndr = np.array(rows).T
    print(f"peak_sndr_db = {np.max(sndr):.2f}")
    print(f"dynamic_range_db = {np.median((sndr - levels)[levels <= -20]):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, KeyError, ValueError) as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        sys.exit(1)
