"""DC staircase post step"""

import math
import os
import sys

import numpy as np

from measure.bitstream import BadWaveform, held_mean, read_waveform, rising_edges, sample_bits

A1 = 0.25
# y1's long-run mean at a level, as a share of vref mean(v): c2 / a2
Y1_SHARE = 0.5
# level j is held over cycles FIRST + LENGTH j to FIRST + LENGTH (j + 1)
LEVELS = tuple(-0.7363 + 0.25 * j for j in range(7))
FIRST, LENGTH = 22, 38
# Skip the first cycle of a level, and leave out its last one: the next step lands in that
# cycle's P2 and couples about 3e-4 FS into y1 per 0.25 FS step, although the input switches
# are open.
SKIP = 1
COUNT = LENGTH - SKIP - 1
# Read y1 and u in P1's hold, after int2's sampling kick. At the end of P2 y1 still lacks a
# shift of about 0.26 mV per FS of the cycle's step, which P2's fall adds.
HOLD = (0.1, 0.4)
# the -6 dBFS tone of sndr_model
AMPLITUDE = 0.5


def cycle_states(wave, vref):
    """Each cycle's bit, and y1 (FS) and u held in P1 after its CLK rising edge: y1[n] is the
    state before cycle n integrates u[n] - v[n]."""
    bits, _ = sample_bits(wave)
    edges = rising_edges(wave["time"], wave["clk"], 0.5 * wave["vdd"])
    period = np.median(np.diff(edges))
    edges = edges[edges + HOLD[1] * period <= wave["time"][-1]]
    count = min(len(bits), len(edges))
    starts, ends = edges[:count] + HOLD[0] * period, edges[:count] + HOLD[1] * period
    y1 = held_mean(wave, "y1", starts, ends) / vref
    u = held_mean(wave, "u", starts, ends)
    return bits[:count], y1, u, edges[:count]


def level_windows(wave, u, edges, levels=LEVELS):
    """The cycles of each level's window, and the level held over them."""
    last = FIRST + LENGTH * (len(levels) - 1) + SKIP + COUNT
    if len(edges) <= last:
        raise BadWaveform(f"{len(edges)} clock edges with y1 held after them, {last + 1} needed")
    windows, held = [], []
    for j, nominal in enumerate(levels):
        start = FIRST + LENGTH * j + SKIP
        period = edges[start + 1] - edges[start]
        span = (wave["time"] >= edges[start]) & (wave["time"] <= edges[start + COUNT] + HOLD[1] * period)
        inside = wave["u"][span]
        if np.ptp(inside) > 1e-6 or abs(np.median(inside) - nominal) > 0.005:
            raise BadWaveform(f"level {j}: u spans {inside.min():.6g} to {inside.max():.6g}, "
                              f"expected {nominal:.4f} held")
        windows.append(np.arange(start, start + COUNT))
        held.append(float(np.median(u[start:start + COUNT + 1])))
    return windows, np.array(held)


def step_fit(bits, y1, windows, levels):
    """The long-run DC error of each level (FS) from every cycle of its window.

    Each cycle's step residual r[n] = (y1[n+1] - y1[n]) / a1 - (u - v[n]) is fitted as
        r[n] = e + k0 (u - v[n]) + k1 (u - v[n-1]) + b (y1[n] - Y1_SHARE mean(v))
    with e for each level, and k0, k1, b shared: k0 is int1's step gain error, k1 a part of a
    step that lands in the next cycle, b int1's leak. Over a long run mean(u - v) and the mean
    of y1 about its own long-run value vanish, so the DC error mean(v) - u is
    e / (1 + k0 + k1 - Y1_SHARE b). A window's plain mean of r carries k0 and k1 times its own
    mean of u - v, and b times its own mean of y1, which depend on where the window cuts the
    loop's pattern. Assumed: int2 ideal (y2 stays bounded, so a2 mean(y1) = c2 vref mean(v)),
    and int1's errors linear in the step and in y1 at each level."""
    bits = np.asarray(bits, float)
    columns, residual = [], []
    for j, (window, level) in enumerate(zip(windows, levels)):
        if window[0] < 1 or window[-1] + 1 >= len(y1):
            raise BadWaveform(f"level {j}: window outside the run")
        one_hot = np.zeros((len(window), len(levels)))
        one_hot[:, j] = 1.0
        step = level - bits[window]
        previous = level - bits[window - 1]
        # y1 about its long-run mean at this level, with mean(v) = u to first order
        centred = y1[window] - Y1_SHARE * level
        columns.append(np.column_stack([one_hot, step, previous, centred]))
        residual.append((y1[window + 1] - y1[window]) / A1 - step)
    design, residual = np.vstack(columns), np.concatenate(residual)
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise BadWaveform("the bits do not vary enough to separate the levels' errors from int1's")
    solution, _, _, _ = np.linalg.lstsq(design, residual, rcond=None)
    left = residual - design @ solution
    spread = math.sqrt(float(left @ left) / (len(residual) - design.shape[1]))
    sigma = spread * np.sqrt(np.diag(np.linalg.inv(design.T @ design)))
    count = len(levels)
    k0, k1, leak = solution[count:]
    scale = 1 + k0 + k1 - Y1_SHARE * leak
    # each window's plain mean of r, for comparison
    plain = np.array([float(np.mean(part)) for part in np.split(residual, np.cumsum([len(w) for w in windows])[:-1])])
    return {"errors": solution[:count] / scale, "sigma": sigma[:count] / abs(scale), "k0": float(k0),
            "k1": float(k1), "leak": float(leak), "residual_rms": spread, "plain": plain}


def level_errors(wave, vref, levels=LEVELS):
    """u and the long-run DC error of each level (FS), and the step fit."""
    bits, y1, u, edges = cycle_states(wave, vref)
    windows, held = level_windows(wave, u, edges, levels)
    result = step_fit(bits, y1, windows, held)
    return np.column_stack([held, result["errors"]]), result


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
        print(f"stair_post: reading {path}")
        rows, steps = level_errors(read_waveform(path), float(vref))
    except BadWaveform as error:
        print(f"stair_post: {error}", file=sys.stderr)
        return 1
    result = fit(rows[:, 0], rows[:, 1])

    # int1's step, then each level, then the fits
    print(f"stair_post: step gain error {steps['k0']:+.3e}, carried into the next cycle {steps['k1']:+.3e}, "
          f"leak {steps['leak']:+.3e}, residual {steps['residual_rms']:.2e} FS a cycle")
    for (level, error), sigma, plain, inl in zip(rows, steps["sigma"], steps["plain"], result["inl"]):
        print(f"stair_post: u {level:+.4f} FS: error {error:+.3e} +/- {sigma:.1e} FS (window mean {plain:+.3e}), "
              f"after gain and offset {inl:+.3e} FS")
    print(f"gain_error_pct = {100 * result['gain']:.4f}")
    print(f"offset_fs = {result['offset']:.4e}")
    print(f"inl_fs = {np.max(np.abs(result['inl'])):.4e}")
    print(f"level_sd_fs = {np.max(steps['sigma']):.4e}")
    print(f"cubic_fs = {result['cubic']:.4e}")
    print(f"hd2_dbc = {result['hd2_dbc']:.2f}")
    print(f"hd3_dbc = {result['hd3_dbc']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
