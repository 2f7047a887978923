"""Modulator run plot"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure.bitstream import BadWaveform, read_waveform, sample_bits  # noqa: E402

SETTLE = 32


def main(folder, out):
    try:
        wave = read_waveform(os.path.join(folder, "mod_wave.dat"))
        bits, at = sample_bits(wave)
    except BadWaveform as error:
        print(f"plot_mod: {error}", file=sys.stderr)
        return 1
    u = float(np.median(wave["u"]))
    running = np.cumsum(bits[SETTLE:]) / np.arange(1, len(bits) - SETTLE + 1)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True, dpi=100)
    top.step(at * 1e3, bits, where="post", lw=0.4, color="0.7", label="v (DOUT)")
    top.plot(at[SETTLE:] * 1e3, running, lw=1.2, label="running mean from cycle 32")
    top.axhline(u, ls="--", lw=0.8, color="k", label=f"input u = {u:g} FS")
    top.set_ylabel("v, mean (FS)")
    top.legend(loc="upper right", fontsize=7)
    bottom.plot(wave["time"] * 1e3, wave["y1"], lw=0.5, label="y1 (int1, differential)")
    bottom.plot(wave["time"] * 1e3, wave["y2"], lw=0.5, label="y2 (int2, differential)")
    bottom.set_xlabel("time (ms)")
    bottom.set_ylabel("V")
    bottom.legend(loc="upper right", fontsize=7)
    fig.suptitle("Ansa at tt, 1.8 V, 27 C: transistors (schematic), signoff sim mod_tt", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
