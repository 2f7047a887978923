"""Modulator bench post step"""

import os
import sys

import numpy as np

from measure.bitstream import (BadWaveform, decisions_against, held_value, latch_changes, mean_error,
                               read_waveform, rising_edges, sample_bits, unquantised_error)

SETTLE, COUNT = 32, 256
A1 = 0.25
# Read y1 and y2 more than one grid step (tclk/32) before CLK rises: the edge found on the grid
# lands up to a step late, and a reading 50 ns before it took in part of y1's kick at P1.
BEFORE_EDGE = 150e-9
# a decision more than this from the comparator's own threshold is the simulator's
AGAINST_Y2 = 0.02
# the comparator decides within this time of CLK's rise; DOUT must hold from then to the next rise
DECISION_WINDOW = 0.5e-6


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "mod_wave.dat")
    try:
        wave = read_waveform(path)
        bits, at = sample_bits(wave)
        u = float(np.median(wave["u"]))
        error, mean = mean_error(bits, u, SETTLE, COUNT)
        vref = os.environ.get("SIGNOFF_VREF")
        if vref is None:
            raise BadWaveform("SIGNOFF_VREF is not set")
        edges = rising_edges(wave["time"], wave["clk"], 0.5 * wave["vdd"])
        if len(edges) <= SETTLE + COUNT:
            raise BadWaveform(f"{len(edges)} clock edges, {SETTLE + COUNT + 1} needed")
        bounds = edges[[SETTLE, SETTLE + COUNT]] - BEFORE_EDGE
        y1_start, y1_end = held_value(wave, "y1", bounds)
        dc_error = unquantised_error(bits, y1_start, y1_end, u, A1, float(vref), SETTLE, COUNT)
        window = (wave["time"] >= bounds[0]) & (wave["time"] <= bounds[1])
        y2_held = held_value(wave, "y2", edges[:len(bits)] - BEFORE_EDGE)
        against, largest, level = decisions_against(bits, y2_held, SETTLE, COUNT, AGAINST_Y2)
        changes = latch_changes(wave, edges, DECISION_WINDOW, SETTLE, COUNT)
    except BadWaveform as error:
        print(f"mod_post: {error}", file=sys.stderr)
        return 1
    np.savetxt(os.path.join(os.path.dirname(path), "mod_bits.dat"),
               np.column_stack([at, bits, np.interp(at, wave["time"], wave["y1"]), np.interp(at, wave["time"], wave["y2"])]),
               header="time bit y1 y2")
    print(f"u_fs = {u:.6g}")
    print(f"bit_mean = {mean:.6g}")
    print(f"mean_error = {error:.6g}")
    print(f"dc_error_fs = {abs(dc_error):.6g}")
    print(f"y1_peak_v = {np.max(np.abs(wave['y1'][window])):.6g}")
    print(f"y2_peak_v = {np.max(np.abs(wave['y2'][window])):.6g}")
    print(f"against_y2_count = {against}")
    print(f"against_y2_max_mv = {1e3 * largest:.4g}")
    print(f"decision_threshold_mv = {1e3 * level:.4g}")
    print(f"latch_changes = {changes}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
