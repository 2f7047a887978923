"""Modulator bitstream"""

import numpy as np

COLUMNS = ("time", "clk", "dout", "vdd", "y1", "y2", "u")


class BadWaveform(ValueError):
    """The waveform file is missing, garbled, or does not hold what a bitstream needs."""


def read_waveform(path):
    """The columns of a wrdata file (single scale, vector names on the first line) as a dict."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise BadWaveform(f"{path}: {error}") from None
    if len(header) != len(COLUMNS) or data.shape[1] != len(COLUMNS) or len(data) < 2:
        raise BadWaveform(f"{path}: expected columns {COLUMNS}, found {header} with shape {data.shape}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise BadWaveform(f"{path}: non-finite values or a time column that does not increase")
    return dict(zip(COLUMNS, data.T))


def rising_edges(time, signal, level):
    """The times where the signal crosses the level (a number or an array like it) upwards,
    by linear interpolation between the grid's points."""
    diff = np.asarray(signal, float) - level
    index = np.nonzero((diff[:-1] <= 0) & (diff[1:] > 0))[0]
    share = -diff[index] / (diff[index + 1] - diff[index])
    return time[index] + share * (time[index + 1] - time[index])


def sample_bits(wave, delay_share=0.6):
    """+1/-1 for each clock cycle, DOUT read delay_share of a period after each CLK rising edge."""
    time = wave["time"]
    edges = rising_edges(time, wave["clk"], 0.5 * wave["vdd"])
    if len(edges) < 3:
        raise BadWaveform(f"only {len(edges)} rising clock edges")
    period = np.median(np.diff(edges))
    at = edges + delay_share * period
    at = at[at <= time[-1]]
    dout = np.interp(at, time, wave["dout"])
    half = 0.5 * np.interp(at, time, wave["vdd"])
    return np.where(dout > half, 1, -1), at


def mean_error(bits, u, settle, count):
    """|mean of count bits after the first settle ones - u|, in units of full scale."""
    bits = np.asarray(bits)
    if len(bits) < settle + count:
        raise BadWaveform(f"{len(bits)} bits, {settle + count} needed")
    window = bits[settle:settle + count]
    if not np.all(np.isin(window, (-1, 1))):
        raise BadWaveform("bits must be +1 or -1")
    mean = float(np.mean(window))
    return abs(mean - u), mean


def held_value(wave, column, at):
    """A column read at the given times (linear interpolation on the grid)."""
    if column not in wave:
        raise BadWaveform(f"no column {column}")
    return np.interp(at, wave["time"], wave[column])


def unquantised_error(bits, y1_start, y1_end, u, a1, vref, settle, count):
    """The DC error that the bits and the first integrator's charge give together, in FS:
    mean(v) + (y1 at the end - y1 at the start) / (a1 vref count) - u, with y1 in volts
    (differential) held at the ends of the integration phases that bound the window."""
    bits = np.asarray(bits)
    if len(bits) < settle + count:
        raise BadWaveform(f"{len(bits)} bits, {settle + count} needed")
    if a1 <= 0 or vref <= 0:
        raise BadWaveform("a1 and vref must be positive")
    mean = float(np.mean(bits[settle:settle + count]))
    return mean + (y1_end - y1_start) / (a1 * vref * count) - u


def decision_threshold(bits, y2, span=0.06, step=1e-4):
    """The comparator's own threshold on y2: the level that the fewest decisions go against,
    the one nearest 0 V among equals, searched over +/-span volts."""
    bits, y2 = np.asarray(bits), np.asarray(y2, float)
    levels = np.arange(-span, span + step / 2, step)
    against = [np.sum(np.where(y2 >= level, 1, -1) != bits) for level in levels]
    fewest = np.flatnonzero(np.asarray(against) == min(against))
    return float(levels[fewest[np.argmin(np.abs(levels[fewest]))]])


def decisions_against(bits, y2, settle, count, threshold):
    """Decisions in the window against y2 held before their clock edge, measured from the
    comparator's own threshold so that its offset is not counted: how many lie more than
    threshold (volts) from it, the largest such distance of any, and the threshold."""
    bits, y2 = np.asarray(bits), np.asarray(y2, float)
    if len(bits) < settle + count or len(y2) < settle + count:
        raise BadWaveform(f"{min(len(bits), len(y2))} decisions, {settle + count} needed")
    window = slice(settle, settle + count)
    level = decision_threshold(bits[window], y2[window])
    distance = y2[window] - level
    against = np.where(distance >= 0, 1, -1) != bits[window]
    largest = float(np.max(np.abs(distance[against]))) if np.any(against) else 0.0
    return int(np.sum(against & (np.abs(distance) > threshold))), largest, level


def latch_changes(wave, edges, window, settle, count):
    """Changes of DOUT outside the decision window (window seconds after each CLK rise) over
    count cycles after the first settle ones: the latch must hold its decision until the next."""
    edges = np.asarray(edges, float)
    if len(edges) < settle + count + 1:
        raise BadWaveform(f"{len(edges)} clock edges, {settle + count + 1} needed")
    time = wave["time"]
    high = wave["dout"] > 0.5 * wave["vdd"]
    changes = 0
    for start, end in zip(edges[settle:settle + count] + window, edges[settle + 1:settle + count + 1]):
        held = high[(time > start) & (time < end)]
        changes += int(np.sum(held[1:] != held[:-1]))
    return changes


def held_mean(wave, column, starts, ends):
    """The mean of a column over the grid's points inside each span from starts to ends."""
    if column not in wave:
        raise BadWaveform(f"no column {column}")
    time = wave["time"]
    first = np.searchsorted(time, starts, side="left")
    last = np.searchsorted(time, ends, side="right")
    if np.any(last <= first):
        raise BadWaveform(f"a span of {column} holds no point of the grid")
    total = np.concatenate([[0.0], np.cumsum(wave[column])])
    return (total[last] - total[first]) / (last - first)
