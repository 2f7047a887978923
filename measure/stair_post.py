"""DC staircase post step"""

import math
import os
import sys

import numpy as np

from measure.bitstream import BadWaveform, held_value, read_waveform, rising_edges, sample_bits, unquantised_error

A1 = 0.25
# level j is held over cycles FIRST + LENGTH j to FIRST + LENGTH (j + 1), the first SKIP unused
LEVELS = (-0.75, -0.5, -0.25, 0.0, 0.25, 0.5, 0.75)
FIRST, LENGTH, SKIP = 22, 38, 2
COUNT = LENGTH - SKIP
# Read y1 more than one grid step (tclk/32) before CLK rises: the edge found on the grid lands up
# to a step late, and a reading 50 ns before it took in part of y1's kick at P1 (1 mV at ff_hot).
BEFORE_EDGE = 150e-9
# the -6 dBFS tone of sndr_model
AMPLITUDE = 0.5


def level_errors(wave, vref):
    """u and the unquantised DC error of each level (FS)."""
    bits, _ = sample_bits(wave)
    edges = rising_edges(wave["time"], wave["clk"], 0.5 * wave["vdd"])
    last = FIRST + LENGTH * len(LEVELS)
    if len(edges) <= last or len(bits) < last:
        raise BadWaveform(f"{len(edges)} clock edges, {last + 1} needed")
    rows = []
    for j, nominal in enumerate(LEVELS):
        start = FIRST + LENGTH * j + SKIP
        bounds = edges[[start, start + COUNT]] - BEFORE_EDGE
        # u over the window's samples, the last at CLK's fall; the next step comes after it
        last_sample = 0.5 * (edges[start + COUNT - 1] + edges[start + COUNT])
        inside = (wave["time"] >= bounds[0]) & (wave["time"] <= last_sample)
        u = wave["u"][inside]
        if np.ptp(u) > 1e-6 or abs(np.median(u) - nominal) > 0.01:
            raise BadWaveform(f"level {j}: u spans {u.min():.6g} to {u.max():.6g}, expected {nominal} held")
        level = float(np.median(u))
        y1_start, y1_end = held_value(wave, "y1", bounds)
        rows.append((level, unquantised_error(bits, y1_start, y1_end, level, A1, vref, start, COUNT)))
    return np.array(rows)


def fit(levels, errors, amplitude=AMPLITUDE):
    """Gain error, offset, integral nonlinearity after both, and the harmonics a cubic fit gives
    for a tone of the given amplitude (dBc)."""
    gain, offset = np.polyfit(levels, errors, 1)
    inl = errors - (gain * levels + offset)
    cubic, square, _, _ = np.polyfit(levels, errors, 3)
    hd2 = abs(square) * amplitude / 2 / (1 + gain)
    hd3 = abs(cubic) * amplitude ** 2 / 4 / (1 + gain)
    return {"gain": float(gain), "offset": float(offset), "inl": inl, "square": float(square),
            "cubic": float(cubic), "hd2_dbc": 20 * math.log10(max(hd2, 1e-15)),
            "hd3_dbc": 20 * math.log10(max(hd3, 1e-15))}


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "mod_wave.dat")
    try:
        vref = os.environ.get("SIGNOFF_VREF")
        if vref is None:
            raise BadWaveform("SIGNOFF_VREF is not set")
        rows = level_errors(read_waveform(path), float(vref))
    except BadWaveform as error:
        print(f"stair_post: {error}", file=sys.stderr)
        return 1
    result = fit(rows[:, 0], rows[:, 1])

    # each level, then the fits
    for (level, error), inl in zip(rows, result["inl"]):
        print(f"stair_post: u {level:+.4f} FS: error {error:+.3e} FS, after gain and offset {inl:+.3e} FS")
    print(f"gain_error_pct = {100 * result['gain']:.4f}")
    print(f"offset_fs = {result['offset']:.4e}")
    print(f"inl_fs = {np.max(np.abs(result['inl'])):.4e}")
    print(f"cubic_fs = {result['cubic']:.4e}")
    print(f"hd2_dbc = {result['hd2_dbc']:.2f}")
    print(f"hd3_dbc = {result['hd3_dbc']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
