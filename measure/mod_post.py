"""Post step of the whole-modulator benches (mod_tt, mod_dc): the bitstream's mean error.

Run by signoff after each run of the deck, in the project's root, with SIGNOFF_DIR the run's folder.
Prints figures as 'name = number'. Exits non-zero, printing no figure, when the waveform is bad.
"""

import os
import sys

import numpy as np

from measure.bitstream import BadWaveform, mean_error, read_waveform, sample_bits

SETTLE, COUNT = 32, 256


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "mod_wave.dat")
    try:
        wave = read_waveform(path)
        bits, at = sample_bits(wave)
        u = float(np.median(wave["u"]))
        error, mean = mean_error(bits, u, SETTLE, COUNT)
    except BadWaveform as error:
        print(f"mod_post: {error}", file=sys.stderr)
        return 1
    np.savetxt(os.path.join(os.path.dirname(path), "mod_bits.dat"),
               np.column_stack([at, bits, np.interp(at, wave["time"], wave["y1"]), np.interp(at, wave["time"], wave["y2"])]),
               header="time bit y1 y2")
    print(f"u_fs = {u:.6g}")
    print(f"bit_mean = {mean:.6g}")
    print(f"mean_error = {error:.6g}")
    print(f"y1_peak_v = {np.max(np.abs(wave['y1'])):.6g}")
    print(f"y2_peak_v = {np.max(np.abs(wave['y2'])):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
