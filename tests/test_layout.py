"""Drawn cell tests"""

import os
from collections import defaultdict

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
EXTRACTED = os.environ.get("ANSA_EXTRACTED", os.path.join(ROOT, "build", "extracted"))
CELLS = ["ota1", "int1_sw", "int1_cap"]


def read_netlist(cell):
    """Devices (name, nets, params) and wiring capacitances {frozenset(a, b): F} of an extraction."""
    path = os.path.join(EXTRACTED, f"{cell}.spice")
    if not os.path.exists(path):
        pytest.fail(f"no extracted netlist {os.path.relpath(path, ROOT)}: run make layout first")
    devices, wiring, nets = [], defaultdict(float), set()
    with open(path) as handle:
        text = handle.read().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            nets.update(words[2:])
        elif words[0][0] in "Xx":
            k = next(i for i, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
            params = {key: float(value) for key, value in (word.split("=") for word in words[k + 1:])}
            devices.append((words[0], words[1:k], params))
            nets.update(words[1:k])
        elif words[0][0] in "Cc":
            wiring[frozenset(words[1:3])] += float(words[3])
            nets.update(words[1:3])
    assert devices, f"{cell}: no devices in {path}"
    return devices, wiring, nets


def show(capsys, text):
    with capsys.disabled():
        print(f"\n  {text}", end="")


def agree(a, b, within):
    return abs(a - b) <= within * max(abs(a), abs(b))


# every input-pair finger on the same diffusion (R32)
def test_pair_diffusion(capsys):
    devices, _, _ = read_netlist("ota1")
    fingers = [d for d in devices if d[1][1] in ("INP", "INN")]
    assert len({d[1][1] for d in fingers}) == 2, "ota1: no INP or INN fingers in the extraction"
    counts = {net: sum(d[1][1] == net for d in fingers) for net in ("INP", "INN")}
    assert counts["INP"] == counts["INN"], f"ota1: fingers {counts}"
    shapes = {(d[2]["ad"], d[2]["as"], d[2]["pd"], d[2]["ps"]) for d in fingers}
    show(capsys, f"ota1 pair: {counts['INP']} + {counts['INN']} fingers, (ad, as, pd, ps) = {sorted(shapes)}")
    assert len(shapes) == 1, f"ota1: pair fingers differ in diffusion: {sorted(shapes)}"


# INP and INN see the same wiring (R32)
@pytest.mark.parametrize("inp_to, inn_to", [("tail", "tail"), ("fn", "fp"), ("fn fp", "fn fp")])
def test_pair_couplings(capsys, inp_to, inn_to):
    _, wiring, _ = read_netlist("ota1")
    to_inp = sum(wiring.get(frozenset(("INP", net)), 0.0) for net in inp_to.split())
    to_inn = sum(wiring.get(frozenset(("INN", net)), 0.0) for net in inn_to.split())
    between = wiring.get(frozenset(("INP", "INN")), 0.0)
    show(capsys, f"ota1: INP to {inp_to} {to_inp * 1e15:.3f} fF, INN to {inn_to} {to_inn * 1e15:.3f} fF, "
                 f"INP to INN {between * 1e15:.3f} fF")
    assert to_inp > 0 and to_inn > 0, f"ota1: no coupling from INP or INN to {inp_to}"
    assert agree(to_inp, to_inn, 0.10), "ota1: INP and INN couplings differ by more than 10 %"


# summing nodes with equal wiring (R33)
def test_summing_nodes(capsys):
    _, wiring, _ = read_netlist("int1_cap")
    total = {net: sum(c for pair, c in wiring.items() if net in pair) for net in ("XP", "XN")}
    bridge = wiring.get(frozenset(("XP", "XN")), 0.0)
    show(capsys, f"int1_cap wiring: XP {total['XP'] * 1e15:.2f} fF, XN {total['XN'] * 1e15:.2f} fF, "
                 f"XP to XN {bridge * 1e15:.2f} fF")
    assert total["XP"] > 0 and total["XN"] > 0, "int1_cap: no wiring on XP or XN"
    assert agree(total["XP"], total["XN"], 0.01), "int1_cap: XP and XN wiring differ by more than 1 %"


# substrate tied in every drawn cell (R34)
@pytest.mark.parametrize("cell", CELLS)
def test_substrate_tied(capsys, cell):
    _, wiring, nets = read_netlist(cell)
    untied = sorted(net for net in nets if "untied" in net.lower())
    show(capsys, f"{cell}: {len(nets)} nets, untied substrate nodes: {untied or 'none'}")
    assert not untied, f"{cell}: untied substrate node {untied}"
