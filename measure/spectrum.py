"""Spectrum and SNDR of a bitstream"""

import argparse
import io
import math
import sys
from dataclasses import dataclass

import numpy as np
from scipy.signal import get_window

FS = 256e3
BAND = (20.0, 1000.0)
HARMONICS = 9
# the tone must stand this far above the band's mean noise per bin
MIN_TONE_DB = 30.0
# an off-bin tone's own leakage allowed, as a share of the band's noise and distortion
MAX_LEAK = 0.01


class BadSpectrum(ValueError):
    """Input that gives no trustworthy figure."""


@dataclass
class Spectrum:
    sndr_db: float
    snr_db: float
    tone_dbfs: float
    tone_bin: int
    tone_hz: float
    offset_bins: float
    harmonics: list
    band_bins: tuple
    freq: np.ndarray
    dbfs: np.ndarray


def window(n):
    """Periodic Hann window: a tone on a bin falls in exactly three bins."""
    return get_window("hann", n)


def coherent_bin(freq_hz, n, fs=FS):
    """The odd bin nearest freq_hz. An odd bin with a power-of-two record meets every phase."""
    k = int(round(freq_hz * n / fs))
    if k % 2 == 0:
        k += 1 if freq_hz * n / fs >= k else -1
    return k


def band_bins(n, fs=FS, band=BAND):
    """First and last bin inside the band."""
    step = fs / n
    first, last = math.ceil(band[0] / step - 1e-9), math.floor(band[1] / step + 1e-9)
    # keep DC's window leakage (bins 0 and 1) out of the band
    if first < 2 or last - first < 16:
        raise BadSpectrum(f"{n} samples at {fs:g} Hz resolve the band {band[0]:g} to {band[1]:g} Hz "
                          f"in bins {first} to {last}; a longer record is needed")
    return first, last


def _folded(k, n):
    k %= n
    return n - k if k > n // 2 else k


def _leak_share(n, k, offset, first, last):
    """In-band power outside bins k-1..k+1 over the power inside them, for a tone at k + offset."""
    m = np.arange(n)
    power = np.abs(np.fft.rfft(np.cos(2 * np.pi * (k + offset) * m / n) * window(n))) ** 2
    lobe = power[k - 1:k + 2].sum()
    return (power[first:last + 1].sum() - power[max(first, k - 1):min(last, k + 1) + 1].sum()) / lobe


def analyse(x, fs=FS, band=BAND, tone_bin=None, harmonics=HARMONICS, min_tone_db=MIN_TONE_DB):
    """SNDR, SNR, tone level and in-band harmonics of a sequence holding one coherent tone.

    Levels are in dB relative to a full-scale amplitude of 1 (the bitstream's +1/-1). A tone off
    its bin is refused, not measured, when its leakage would be more than 1 % of the band's noise."""
    try:
        x = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as error:
        raise BadSpectrum(f"not a numeric sequence: {error}") from None
    if x.ndim != 1:
        raise BadSpectrum(f"a sequence of one dimension is needed, not shape {x.shape}")
    if not np.all(np.isfinite(x)):
        raise BadSpectrum("the sequence holds nan or inf")
    n = len(x)
    if n % 2:
        raise BadSpectrum(f"{n} samples: an even count is needed")
    first, last = band_bins(n, fs, band)
    w = window(n)
    spectrum = np.fft.rfft(x * w)
    power = np.abs(spectrum) ** 2

    # find the tone
    if tone_bin is None:
        k = first + int(np.argmax(power[first:last + 1]))
    else:
        k = int(tone_bin)
        if not first <= k <= last:
            raise BadSpectrum(f"tone bin {k} lies outside the band's bins {first} to {last}")
    signal_bins = set(range(k - 1, k + 2))
    p_signal = power[k - 1:k + 2].sum()
    inband = [b for b in range(first, last + 1) if b not in signal_bins]
    p_nd = power[inband].sum()
    if p_nd <= 0:
        raise BadSpectrum("no power in the band outside the tone's bins")
    margin_db = 10 * np.log10(p_signal / (p_nd / len(inband)))
    if margin_db < min_tone_db:
        raise BadSpectrum(f"no tone in band: the largest, bin {k}, stands {margin_db:.1f} dB above the "
                          f"band's mean noise per bin, {min_tone_db:g} dB needed")

    # refuse a tone off its bin whose leakage would count as noise
    below, peak, above = np.sqrt(power[k - 1:k + 2])
    offset = 2 * (above - below) / (below + 2 * peak + above)
    leak = _leak_share(n, k, offset, first, last) * p_signal
    if leak > MAX_LEAK * p_nd:
        raise BadSpectrum(f"tone in bin {k} is {offset:+.3g} bins off its bin (not coherent), and its "
                          f"leakage would count as noise; put the tone on a bin (coherent_bin)")

    # harmonics in band, folded about fs/2
    found, taken = [], set(signal_bins)
    for order in range(2, harmonics + 1):
        b = _folded(order * k, n)
        lobe = {i for i in range(b - 1, b + 2) if first <= i <= last}
        if first <= b <= last and not lobe & taken:
            taken |= lobe
            p_harmonic = power[sorted(lobe)].sum()
            found.append((order, b, b * fs / n, float(10 * np.log10(max(p_harmonic, 1e-300) / p_signal))))

    p_noise = power[[b for b in range(first, last + 1) if b not in taken]].sum()

    gain = np.sum(w) / 2
    amplitude_sq = 4 * p_signal / (n * np.sum(w ** 2))
    return Spectrum(
        sndr_db=float(10 * np.log10(p_signal / p_nd)),
        snr_db=float(10 * np.log10(p_signal / p_noise)),
        tone_dbfs=float(10 * np.log10(amplitude_sq)),
        tone_bin=k,
        tone_hz=k * fs / n,
        offset_bins=float(offset),
        harmonics=found,
        band_bins=(first, last),
        freq=np.arange(len(power)) * fs / n,
        dbfs=20 * np.log10(np.maximum(np.abs(spectrum), 1e-300) / gain),
    )


def read_table(path, columns):
    """Named columns of a whitespace table with one header line, as a dict of arrays."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = handle.read()
        if not rows.strip():
            raise ValueError("no data under the header")
        data = np.loadtxt(io.StringIO(rows), ndmin=2)
    except (OSError, ValueError) as error:
        raise BadSpectrum(f"{path}: {error}") from None
    missing = [name for name in columns if name not in header]
    if missing:
        raise BadSpectrum(f"{path}: no column {', '.join(missing)} in the header {header}")
    if data.shape[0] == 0 or data.shape[1] != len(header):
        raise BadSpectrum(f"{path}: {data.shape[1]} columns of data under a header of {len(header)}")
    if not np.all(np.isfinite(data)):
        raise BadSpectrum(f"{path}: nan or inf in the data")
    return {name: data[:, header.index(name)] for name in columns}


def read_trace(path, column="v", skip=0):
    """One column of a model trace (n u v y1 y2, one line a cycle), after the first skip lines."""
    table = read_table(path, ("n", column))
    if np.any(np.diff(table["n"]) != 1):
        raise BadSpectrum(f"{path}: the cycle column n does not count up by one")
    values = table[column][skip:]
    if len(values) == 0:
        raise BadSpectrum(f"{path}: nothing left after skipping {skip} lines")
    if column == "v" and not np.all(np.isin(values, (-1.0, 1.0))):
        raise BadSpectrum(f"{path}: the bitstream v holds values other than +1 and -1")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.spectrum",
                                     description="SNDR from 20 Hz to 1 kHz of a model trace (Hann window).")
    parser.add_argument("trace", help="whitespace columns with a header line, n u v y1 y2")
    parser.add_argument("--column", default="v", help="column to analyse (default v, the bitstream)")
    parser.add_argument("--skip", type=int, default=0, help="lines to skip at the start")
    parser.add_argument("--bin", type=int, default=None, help="the tone's bin, if known")
    parser.add_argument("--fs", type=float, default=FS, help="sample rate in Hz")
    args = parser.parse_args(argv)
    try:
        x = read_trace(args.trace, args.column, args.skip)
        print(f"spectrum: {len(x)} samples of {args.column} from {args.trace}")
        result = analyse(x, fs=args.fs, tone_bin=args.bin)
    except BadSpectrum as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    print(f"spectrum: tone in bin {result.tone_bin} ({result.tone_hz:.1f} Hz), "
          f"band bins {result.band_bins[0]} to {result.band_bins[1]}")
    for order, b, hz, dbc in result.harmonics:
        print(f"spectrum: harmonic {order} in bin {b} ({hz:.1f} Hz) at {dbc:.1f} dBc")
    print(f"tone_dbfs = {result.tone_dbfs:.4f}")
    print(f"snr_db = {result.snr_db:.4f}")
    print(f"sndr_db = {result.sndr_db:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
