"""Model characterisation"""
import math
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from model import run_model

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# ngspice settings of the sign-off's own runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# decks and the figures each must print
DECKS = {
    "ota1_ac": ("benches/ota1_ac.sp", ["dc_gain_db", "offset_mv"]),
    "ota2_ac": ("benches/ota2_ac.sp", ["dc_gain_db"]),
    "ron_sw": ("benches/ron_sw.sp", ["ron_boot_max_kohm", "ron_vcm_kohm"]),
    "char_int": ("model/char_int.sp", [
        "int_t", "samp_t", "int1_start", "int1_final", "int2_start", "int2_final",
        *(f"y1_end_{k}" for k in range(7, 16)), *(f"y2_end_{k}" for k in range(7, 16)),
        "int1_jump_v", "int1_slew", "int1_tau", "int2_jump_v", "int2_slew", "int2_tau",
        "int1_swing", "int2_swing"]),
    "char_noise": ("model/char_noise.sp", ["band_in_rms", "p2_ci_rms", "p1_cs_rms",
                                           "p2_ci2_rms", "p1_cs2_rms", "p1_cd2_rms"]),
}

# Assumptions: values that no deck measures, each with the reason it can stand
# Cs1 only scales samp_tau, and samp_t is some 500 samp_tau: the input settles fully at any spread.
CS1 = 1.0e-12
# The clock and its jitter are the host's: 1 ns rms, the budget of architecture section 5.
JITTER_RMS = 1.0e-9
# A corner run has no mismatch, and both circuits are symmetric, so their own offset is zero;
# referred to the input, either is divided by the loop's in-band gain and leaves the SNDR alone.
COMP_OFFSET = 0.0
INT2_OFFSET = 0.0
# The static cubic is left out. The staircase (mod_stair) resolves it only over about 250 cycles
# at reltol 1e-4, some 700 CPU-s of a block run against char_int's 70 s for 25 cycles, and it gave
# 2.6e-4 at ff_hot (third harmonic -96 dBc at -6 dBFS), which moves sndr_model little.
INT1_CUBIC = 0.0


def log(message):
    print(f"characterise: {message}", file=sys.stderr, flush=True)


def leaf_cells():
    with open(ROOT / "signoff" / "ansa.toml", "rb") as handle:
        return set(tomllib.load(handle)["library"]["cells"])


def inline(path, leaves, seen):
    """Deck text with its includes inlined, leaf cells left to the sign-off's netlist."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        target = (path.parent / match.group(1).strip("'\"")).resolve()
        if target.parent == ROOT / "cells" and target.stem in leaves:
            continue
        if target in seen:
            continue
        seen.add(target)
        lines.extend(inline(target, leaves, seen))
    return lines


def standard_cells(lines):
    """The kit's subcircuits of the standard cells that a bench uses (host clock, gating)."""
    used = set(re.findall(r"sky130_fd_sc_hd__\w+", "\n".join(lines)))
    if not used:
        return []
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    found, keep = [], False
    for line in library.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            keep = words[1] in used
            if keep:
                used.discard(words[1])
        if keep:
            found.append(line)
            if words and words[0].lower() == ".ends":
                keep = False
    if used:
        raise RuntimeError(f"no kit subcircuit for {', '.join(sorted(used))}")
    return found


def assemble(deck, header, netlist, leaves):
    body = inline(ROOT / deck, leaves, set())
    title, rest = body[0], body[1:]
    rest = [line for line in rest if line.strip().lower() != ".end"]
    cells = standard_cells(rest)
    return "\n".join([title, f".include {header}", f".include {netlist}"] + cells + rest + [".end", ""])


def run_spice(deck, work, wanted, header, netlist, leaves):
    """Run one deck in work through the sign-off's header and netlist; its printed figures."""
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    (work / "run.sp").write_text(assemble(deck, header, netlist, leaves))
    log(f"running {deck} in {work}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(work / "run.log", "w") as out:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=out,
                                stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"{deck} took {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f} CPU-s")
    text = (work / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise RuntimeError(f"{deck}: ngspice exited {result.returncode} (see {work}/run.log)")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [key for key in wanted if key not in figures]
    if missing:
        raise RuntimeError(f"{deck}: no {', '.join(missing)} in {work}/run.log")
    bad = [key for key in wanted if not math.isfinite(figures[key])]
    if bad:
        raise RuntimeError(f"{deck}: {', '.join(bad)} not finite")
    return figures


def signoff_context():
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], leaf_cells()


def flicker_fit(freq, psd):
    """kf and white of PSD = kf / f + white, least squares over the points given."""
    freq, psd = np.asarray(freq, float), np.asarray(psd, float)
    if freq.ndim != 1 or freq.shape != psd.shape or len(freq) < 5:
        raise RuntimeError(f"{len(freq)} noise points, 5 needed")
    design = np.column_stack([1.0 / freq, np.ones_like(freq)])
    (kf, white), *_ = np.linalg.lstsq(design, psd, rcond=None)
    if kf < 0:
        raise RuntimeError(f"negative 1/f coefficient {kf}")
    return float(kf), float(white)


def noise_table(path):
    """Frequency and density columns of a wrdata noise file."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2:
        raise RuntimeError(f"{path}: expected frequency and density columns")
    return data[:, 0], data[:, 1]


def input_noise(p1_cs_rms, p2_ci_rms, a1):
    """Input-referred rms of one sample: the charge left on Cs1 in sampling, and that left on
    Ci1 in integration referred back through a1, as a root sum."""
    return math.sqrt(p1_cs_rms ** 2 + (p2_ci_rms / a1) ** 2)


def int2_noise(p1_cs2_rms, p1_cd2_rms, p2_ci2_rms, a2, c2):
    """int2's noise referred to y1, as the model adds it: Cs2's sample, Cd2's through c2/a2 and
    Ci2's through 1/a2, as a root sum."""
    return math.sqrt(p1_cs2_rms ** 2 + (c2 / a2 * p1_cd2_rms) ** 2 + (p2_ci2_rms / a2) ** 2)


def int1_steps(step, vref, gain):
    """a1, the constant step and the step of a change of the bit, by least squares over hold
    cycles 8 to 15 (u = 0, v = +1 -1 -1 +1 ...) and the held step (u = +1, v = -1 after +1)."""
    bits = [1, -1, -1, 1] * 4
    rows, values = [], []
    for n in range(8, 16):
        rows.append([-bits[n] * vref, 1.0, bits[n] - bits[n - 1]])
        values.append(step[f"y1_end_{n}"] - step[f"y1_end_{n - 1}"])
    rows.append([2 * vref, 1.0, -1 - bits[15]])
    values.append(step["int1_final"] - step["int1_start"])
    (a1_gain, step0, isi), *_ = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)
    return a1_gain / gain, step0, isi


def int2_steps(step, vref, gain):
    """a2 and c2 by least squares over the same cycles: y2 steps by a2 y1 - c2 vref v, with y1
    held from the end of the cycle before, plus a constant step."""
    bits = [1, -1, -1, 1] * 4
    rows, values = [], []
    for n in range(8, 16):
        rows.append([step[f"y1_end_{n - 1}"], -bits[n] * vref, 1.0])
        values.append(step[f"y2_end_{n}"] - step[f"y2_end_{n - 1}"])
    rows.append([step["int1_start"], vref, 1.0])
    values.append(step["int2_final"] - step["int2_start"])
    (a2_gain, c2_gain, _), *_ = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)
    return a2_gain / gain, c2_gain / gain


def parameters(fig, flicker, vref):
    """The model's parameters from the decks' figures and ota1's noise density (freq, psd)."""
    ota1, ota2, ron, step, noise = (fig[key] for key in DECKS)
    kf, _ = flicker_fit(*flicker)

    # leak: the gain that a finite A0 puts on each step
    int1_a0 = 10 ** (ota1["dc_gain_db"] / 20)
    int2_a0 = 10 ** (ota2["dc_gain_db"] / 20)
    gain1 = int1_a0 / (int1_a0 + 1 + 0.25)
    gain2 = int2_a0 / (int2_a0 + 1 + 0.75)

    # int1 from the hold cycles and the held step together: cap ratio, the constant step of every
    # cycle, and the step that follows a change of the bit
    a1, step0, isi = int1_steps(step, vref, gain1)
    a2, c2 = int2_steps(step, vref, gain2)
    ideal1 = 2 * vref

    int1_offset = ota1["offset_mv"] * 1e-3
    params = {
        "vref": vref,
        "a1": a1, "a2": a2, "c2": c2,
        "int1_a0": int1_a0, "int2_a0": int2_a0,
        "int1_tau": step["int1_tau"], "int2_tau": step["int2_tau"],
        "int1_slew": step["int1_slew"], "int2_slew": step["int2_slew"],
        "int1_t": step["int_t"], "int2_t": step["int_t"],
        "int1_jump": step["int1_jump_v"] / (a1 * ideal1),
        "int2_jump": step["int2_jump_v"] / (c2 * vref),
        "int1_swing": abs(step["int1_swing"]), "int2_swing": abs(step["int2_swing"]),
        "int1_offset": int1_offset,
        "int1_qinj": step0 + a1 * int1_offset,
        "int1_isi": isi,
        "int1_cubic": INT1_CUBIC,
        "int2_offset": INT2_OFFSET,
        "comp_offset": COMP_OFFSET,
        "samp_tau": (ron["ron_boot_max_kohm"] + ron["ron_vcm_kohm"]) * 1e3 * CS1,
        "samp_t": step["samp_t"],
        "noise_in_rms": input_noise(noise["p1_cs_rms"], noise["p2_ci_rms"], a1),
        "flicker_in_kf": kf,
        "noise_int2_rms": int2_noise(noise["p1_cs2_rms"], noise["p1_cd2_rms"], noise["p2_ci2_rms"], a2, c2),
        "jitter_rms": JITTER_RMS,
    }
    for key, value in params.items():
        if not math.isfinite(value):
            raise RuntimeError(f"parameter {key} is not finite")
    return params


def characterise(folder):
    header, netlist, leaves = signoff_context()
    fig = {}
    for name, (deck, wanted) in DECKS.items():
        fig[name] = run_spice(deck, folder / name, wanted, header, netlist, leaves)
    flicker = noise_table(folder / "char_noise" / "ota1_noise.dat")
    return parameters(fig, flicker, float(os.environ["SIGNOFF_VREF"]))


def measure(run_folder):
    """Characterise into run_folder/char and keep the parameters there as the model reads them."""
    folder = Path(run_folder) / "char"
    params = characterise(folder)
    run_model.write_params(params, folder / "model.params")
    return params


def main():
    params = measure(os.environ.get("SIGNOFF_DIR", "."))
    for key, value in params.items():
        print(f"param {key} {value:.6g}")


if __name__ == "__main__":
    main()
