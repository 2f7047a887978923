"""Datasheet plots"""

import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure.spectrum import BAND, FS, BadSpectrum, analyse, read_table, read_trace  # noqa: E402

SIZE, DPI = (6.0, 4.0), 100
SMALL = 7
LOOP_FROM = 100.0


def corner_of(folder):
    return os.path.basename(os.path.normpath(folder))


def read_log(folder, pattern):
    """The groups of the first line of the run's log that matches pattern."""
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BadSpectrum(f"{path}: {error}") from None
    found = re.search(pattern, text, re.MULTILINE)
    if not found:
        raise BadSpectrum(f"{path}: no line matching {pattern!r}")
    return [float(value) for value in found.groups()]


def edge(time, signal, level, after):
    """First upward crossing of level after the given time."""
    index = np.nonzero((time[:-1] >= after) & (signal[:-1] <= level) & (signal[1:] > level))[0]
    if len(index) == 0:
        raise BadSpectrum(f"no rising edge after {after:g} s")
    i = index[0]
    return time[i] + (level - signal[i]) / (signal[i + 1] - signal[i]) * (time[i + 1] - time[i])


def save(fig, out):
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)
    plt.close(fig)
    print(f"wrote {out}")


# loop gain of an OTA
def plot_loop(folder, out):
    bench = os.path.basename(os.path.dirname(os.path.normpath(folder)))
    if bench not in ("ota1_ac", "ota2_ac"):
        raise BadSpectrum(f"{folder}: not a run folder of ota1_ac or ota2_ac (.../spec/BENCH/CORNER)")
    ota = bench.split("_")[0]
    table = read_table(os.path.join(folder, f"{ota}_loop.dat"), ("frequency", "mg_a", "ph_a", "mg_b", "ph_b"))
    fu2, pm2, fu1, pm1 = read_log(folder, r"^unity-gain: p2 (\S+) Hz PM (\S+); p1 (\S+) Hz PM (\S+);")
    print(f"plots: {ota} at {corner_of(folder)}, p2 {fu2:.4g} Hz PM {pm2:.1f}, p1 {fu1:.4g} Hz PM {pm1:.1f}")
    # leave out the break's own resonance (1e9 H with 1 uF, near 5 Hz)
    keep = table["frequency"] >= LOOP_FROM
    freq = table["frequency"][keep]
    fig, (gain, phase) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for key, name, fu, pm in (("a", "p2 (integrate)", fu2, pm2), ("b", "p1 (hold)", fu1, pm1)):
        label = f"{name}: {fu / 1e6:.2f} MHz, PM {pm:.1f} deg"
        line, = gain.semilogx(freq, table[f"mg_{key}"][keep], lw=1.2, label=label)
        phase.semilogx(freq, table[f"ph_{key}"][keep] - 180, lw=1.2, color=line.get_color())
        phase.plot([fu], [pm - 180], "o", ms=4, color=line.get_color())
    gain.axhline(0, lw=0.6, color="k")
    gain.set_ylabel("loop gain (dB)")
    gain.legend(fontsize=SMALL, loc="lower left")
    phase.axhline(-180, lw=0.6, color="k", ls="--")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylim(-270, 15)
    for axis in (gain, phase):
        axis.grid(True, which="both", lw=0.3)
    gain.set_title(f"{ota} differential loop gain in its SC load, {corner_of(folder)} ({bench})", fontsize=9)
    save(fig, out)


# settling of int1
def plot_settle(folder, out):
    table = read_table(os.path.join(folder, "settle_fs.dat"), ("time", "y1", "p2d", "clk", "yfin"))
    settle_us, = read_log(folder, r"^settle_time_fs_us = (\S+)")
    time, y1 = table["time"], table["y1"]
    half = 0.5 * np.max(table["p2d"])
    t_on = edge(time, table["p2d"], half, time[0])
    t_off = edge(time, table["clk"], half, t_on)
    final = float(np.median(table["yfin"]))
    start = float(y1[0])
    band = 1e-3 * abs(final - start)
    print(f"plots: int1 at {corner_of(folder)}, step {final - start:.4f} V, settles in {settle_us:.3f} us")
    micro = (time - t_on) * 1e6
    fig, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    top.plot(micro, y1, lw=1.0)
    top.axhline(final, lw=0.6, ls="--", color="k", label=f"final value {final:.4f} V")
    for at, name in ((0.0, "P2D rises "), ((t_off - t_on) * 1e6, "P2 ends ")):
        top.text(at, 0.3, name, transform=top.get_xaxis_transform(), ha="right", fontsize=SMALL)
    top.set_ylabel("y1 (V, differential)")
    top.legend(fontsize=SMALL, loc="lower right")
    error = (y1 - final) * 1e3
    bottom.plot(micro, error, lw=1.0)
    bottom.axhspan(-band * 1e3, band * 1e3, color="tab:green", alpha=0.2, label="0.1 % of the step")
    bottom.axvline(settle_us, lw=0.8, color="tab:red", label=f"settled at {settle_us:.2f} us")
    bottom.set_ylim(-8 * band * 1e3, 8 * band * 1e3)
    bottom.set_ylabel("y1 - final (mV)")
    bottom.set_xlabel("time from P2D rising (us)")
    bottom.legend(fontsize=SMALL, loc="upper right")
    for axis in (top, bottom):
        axis.axvline(0, lw=0.6, color="0.5")
        axis.axvline((t_off - t_on) * 1e6, lw=0.6, color="0.5")
        axis.grid(True, lw=0.3)
    top.set_title(f"int1 full-scale step, {corner_of(folder)}, extracted int1 (int1_settle)", fontsize=9)
    save(fig, out)


# model output spectrum
def plot_spectrum(trace, out, title):
    bits = read_trace(trace, "v")
    result = analyse(bits)
    print(f"plots: {trace}, {len(bits)} cycles, SNDR {result.sndr_db:.2f} dB")
    fig, axis = plt.subplots(figsize=SIZE)
    keep = result.freq > 0
    axis.semilogx(result.freq[keep], result.dbfs[keep], lw=0.4)
    axis.axvspan(*BAND, color="tab:green", alpha=0.12, label="band 20 Hz to 1 kHz")
    for order, b, hz, dbc in result.harmonics:
        axis.annotate(f"H{order}", (hz, result.dbfs[b]), xytext=(0, 6), textcoords="offset points",
                      fontsize=SMALL, ha="center")
    axis.text(0.02, 0.97, f"SNDR {result.sndr_db:.1f} dB, SNR {result.snr_db:.1f} dB\n"
              f"tone {result.tone_dbfs:.1f} dBFS at {result.tone_hz:.1f} Hz\n"
              f"Hann window, {len(bits)} samples at {FS / 1e3:g} kHz",
              transform=axis.transAxes, va="top", fontsize=SMALL)
    axis.set_ylim(max(-180, float(np.min(result.dbfs[keep])) - 5), 10)
    axis.set_xlim(result.freq[1], FS / 2)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS")
    axis.legend(fontsize=SMALL, loc="upper right")
    axis.grid(True, which="both", lw=0.3)
    axis.set_title(title, fontsize=9)
    save(fig, out)


# SNDR against input level
def plot_sweep(table_path, out, title):
    table = read_table(table_path, ("level_dbfs", "sndr_db"))
    level, sndr = table["level_dbfs"], table["sndr_db"]
    if len(level) < 3 or len(np.unique(level)) != len(level):
        raise BadSpectrum(f"{table_path}: at least three distinct levels are needed")
    order = np.argsort(level)
    level, sndr = level[order], sndr[order]
    peak = int(np.argmax(sndr))
    print(f"plots: {table_path}, {len(level)} levels, peak SNDR {sndr[peak]:.2f} dB at {level[peak]:g} dBFS")
    fig, axis = plt.subplots(figsize=SIZE)
    axis.plot(level, sndr, "o-", ms=3, lw=1.0)
    axis.plot(level[peak], sndr[peak], "o", ms=6, mfc="none", color="tab:red")
    axis.text(0.02, 0.97, f"peak SNDR {sndr[peak]:.1f} dB at {level[peak]:g} dBFS", transform=axis.transAxes,
              va="top", fontsize=SMALL)
    axis.set_ylim(min(0.0, float(np.min(sndr)) - 5), float(np.max(sndr)) + 8)
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR, 20 Hz to 1 kHz (dB)")
    axis.grid(True, lw=0.3)
    axis.set_title(title, fontsize=9)
    save(fig, out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.plots", description="Datasheet plots into PNG files.")
    kinds = parser.add_subparsers(dest="kind", required=True)
    for kind, source in (("loop", "run folder of ota1_ac or ota2_ac"), ("settle", "run folder of int1_settle"),
                         ("spectrum", "model trace (n u v y1 y2)"), ("sweep", "sweep table (level_dbfs sndr_db)")):
        sub = kinds.add_parser(kind)
        sub.add_argument("source", help=source)
        sub.add_argument("out", help="PNG to write")
        if kind in ("spectrum", "sweep"):
            sub.add_argument("--title", default=None)
    args = parser.parse_args(argv)
    try:
        if args.kind == "loop":
            plot_loop(args.source, args.out)
        elif args.kind == "settle":
            plot_settle(args.source, args.out)
        elif args.kind == "spectrum":
            plot_spectrum(args.source, args.out, args.title or f"Real-number model: output spectrum ({args.source})")
        else:
            plot_sweep(args.source, args.out, args.title or f"Real-number model: SNDR against input level ({args.source})")
    except BadSpectrum as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
