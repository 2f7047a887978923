# Layout primitives
import os
import re
import sys

import klayout.db as db

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

# Layers and rules (um on the 5 nm grid; rule names are the kit's)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
}
LABEL_TYPE = 5
METALS = ["li", "met1", "met2", "met3", "met4"]
CUTS = {("li", "met1"): "mcon", ("met1", "met2"): "via", ("met2", "met3"): "via2", ("met3", "met4"): "via3"}

GRID = 0.005
SD = 0.29               # contacted source/drain strip (licon.11)
ENDCAP = 0.13           # poly.8
LICON = 0.17
LICON_PITCH = 0.34
DIFF_ENC = 0.04         # licon.5a
PC_P = 0.235            # poly licon to p diffusion (licon.9, psdm.5a)
PC_N = 0.19             # poly licon to n diffusion (licon.14)
PC_ENC = 0.08           # licon.8a
NPC_ENC = 0.1
LI_ENC = 0.08           # li.5
MCON = 0.17
MCON_PITCH = 0.36
IMPLANT_ENC = 0.125
WELL_ENC = 0.18         # difftap.8, .10
LVTN_ENC = 0.18
TAP_W = 0.34
# a single cut and its square pads: (cut, lower pad, upper pad)
VIA_PADS = {"mcon": (0.17, 0.33, 0.32), "via": (0.15, 0.32, 0.32), "via2": (0.2, 0.37, 0.5),
            "via3": (0.2, 0.5, 0.5)}
CUT_SPACE = {"mcon": 0.19, "via": 0.17, "via2": 0.2, "via3": 0.2, "licon": 0.17}


def snap(v):
    return round(v / GRID) * GRID


def dbu(v):
    return int(round(snap(v) * 1000))


class Box:
    def __init__(self, x1, y1, x2, y2):
        self.x1, self.x2 = sorted((x1, x2))
        self.y1, self.y2 = sorted((y1, y2))

    cx = property(lambda self: (self.x1 + self.x2) / 2)
    cy = property(lambda self: (self.y1 + self.y2) / 2)
    w = property(lambda self: self.x2 - self.x1)
    h = property(lambda self: self.y2 - self.y1)

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def join(self, other):
        return Box(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))


def box(cell, name, x1, y1, x2, y2):
    b = Box(x1, y1, x2, y2)
    cell.shapes(cell.layout().layer(*LAYERS[name])).insert(db.Box(dbu(b.x1), dbu(b.y1), dbu(b.x2), dbu(b.y2)))
    return b


def rect(cell, name, b):
    return box(cell, name, b.x1, b.y1, b.x2, b.y2)


def label(cell, metal, text, x, y):
    cell.shapes(cell.layout().layer(LAYERS[metal][0], LABEL_TYPE)).insert(db.Text(text, db.Trans(dbu(x), dbu(y))))


def hwire(cell, name, x1, x2, y, w):
    return box(cell, name, x1, y - w / 2, x2, y + w / 2)


def vwire(cell, name, x, y1, y2, w):
    return box(cell, name, x - w / 2, y1, x + w / 2, y2)


def cut_row(cell, cut, x1, y1, x2, y2, size=None, space=None):
    """As many cuts as fit in the box, centred."""
    size = size or VIA_PADS.get(cut, (LICON,))[0]
    pitch = size + (space or CUT_SPACE[cut])
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    ox = snap((x1 + x2) / 2 - ((nx - 1) * pitch + size) / 2)
    oy = snap((y1 + y2) / 2 - ((ny - 1) * pitch + size) / 2)
    return [box(cell, cut, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size)
            for i in range(nx) for j in range(ny)]


def via(cell, x, y, lower, upper, nx=1, ny=1):
    """A via stack centred on (x, y) with nx by ny cuts a level; returns each metal's pad."""
    pads = {}
    names = METALS[METALS.index(lower):METALS.index(upper) + 1]
    for low, high in zip(names, names[1:]):
        cut = CUTS[low, high]
        size, pad_low, pad_high = VIA_PADS[cut]
        pitch = size + CUT_SPACE[cut]
        wx, wy = (nx - 1) * pitch + size, (ny - 1) * pitch + size
        for i in range(nx):
            for j in range(ny):
                cx, cy = x - wx / 2 + i * pitch, y - wy / 2 + j * pitch
                box(cell, cut, cx, cy, cx + size, cy + size)
        for name, pad in ((low, pad_low), (high, pad_high)):
            grown = Box(x - wx / 2, y - wy / 2, x + wx / 2, y + wy / 2).grow((pad - size) / 2)
            pads[name] = pads[name].join(grown) if name in pads else grown
    for name, b in pads.items():
        rect(cell, name, b)
    return pads


class Frame:
    """Device coordinates (x along the current, y along the width) to the cell's; rot turns the
    device a quarter, so that its source is at the bottom."""

    def __init__(self, x, y, w, rot):
        self.x, self.y, self.w, self.rot = x, y, w, rot

    def box(self, x1, y1, x2, y2):
        if not self.rot:
            return Box(self.x + x1, self.y + y1, self.x + x2, self.y + y2)
        return Box(self.x + self.w - y1, self.y + x1, self.x + self.w - y2, self.y + x2)


def implants(cell, diff, pmos, lvt=False, gates=None, well=False):
    rect(cell, "psdm" if pmos else "nsdm", diff.grow(IMPLANT_ENC))
    if lvt:
        rect(cell, "lvtn", (gates or diff).grow(LVTN_ENC))
    if well:
        rect(cell, "nwell", diff.grow(WELL_ENC))


def mosfet(cell, x, y, w, l, nf=1, pmos=False, lvt=False, rot=False, contacts=None, heads=None,
           implant=True, well=False, metal=True):
    """nf fingers of w/l on one diffusion from (x, y). heads gives each gate's contact side, 'n',
    's' or None. Returns diff, strips (li and met1 of each contacted strip), gates, heads (li)."""
    frame = Frame(x, y, w, rot)
    length = nf * l + (nf + 1) * SD
    contacts = list(range(nf + 1)) if contacts is None else contacts
    heads = heads or [None] * nf
    info = {"diff": rect(cell, "diff", frame.box(0, 0, length, w)), "strips": [], "gates": [], "heads": []}

    # source and drain strips
    n_licon = max(1, int((w - 2 * DIFF_ENC - LICON) / LICON_PITCH + 1e-6) + 1)
    for j in range(nf + 1):
        if j not in contacts:
            info["strips"].append(None)
            continue
        sx = j * (l + SD) + (SD - LICON) / 2
        ly = snap(w / 2 - ((n_licon - 1) * LICON_PITCH + LICON) / 2)
        for k in range(n_licon):
            rect(cell, "licon", frame.box(sx, ly + k * LICON_PITCH, sx + LICON, ly + k * LICON_PITCH + LICON))
        li_lo, li_hi = ly - LI_ENC, ly + (n_licon - 1) * LICON_PITCH + LICON + LI_ENC
        strip = {"li": rect(cell, "li", frame.box(sx, li_lo, sx + LICON, li_hi)), "m1": None}
        if metal:
            n_mcon = max(1, int((li_hi - li_lo - MCON) / MCON_PITCH + 1e-6) + 1)
            my = snap((li_lo + li_hi) / 2 - ((n_mcon - 1) * MCON_PITCH + MCON) / 2)
            for k in range(n_mcon):
                rect(cell, "mcon", frame.box(sx, my + k * MCON_PITCH, sx + MCON, my + k * MCON_PITCH + MCON))
            m_lo, m_hi = my - 0.06, my + (n_mcon - 1) * MCON_PITCH + MCON + 0.06
            # Lengthen a lone strip to the met1 minimum area (m1.6).
            if m_hi - m_lo < 0.37:
                m_lo, m_hi = (m_lo + m_hi) / 2 - 0.185, (m_lo + m_hi) / 2 + 0.185
            strip["m1"] = rect(cell, "met1", frame.box(sx - 0.03, m_lo, sx + LICON + 0.03, m_hi))
        info["strips"].append(strip)

    # gates and their contact heads
    for i in range(nf):
        gx = SD + i * (l + SD)
        lo, hi = -ENDCAP, w + ENDCAP
        head = heads[i]
        if head:
            reach = PC_P + LICON + PC_ENC
            lo, hi = (lo, w + reach) if head == "n" else (-reach, hi)
        rect(cell, "poly", frame.box(gx, lo, gx + l, hi))
        info["gates"].append(frame.box(gx, 0, gx + l, w))
        if not head:
            info["heads"].append(None)
            continue
        cy = w + PC_P + LICON / 2 if head == "n" else -PC_P - LICON / 2
        cx = gx + l / 2
        rect(cell, "licon", frame.box(cx - LICON / 2, cy - LICON / 2, cx + LICON / 2, cy + LICON / 2))
        rect(cell, "npc", frame.box(cx - LICON / 2 - NPC_ENC, cy - LICON / 2 - NPC_ENC,
                                    cx + LICON / 2 + NPC_ENC, cy + LICON / 2 + NPC_ENC))
        info["heads"].append(rect(cell, "li", frame.box(cx - LICON / 2 - LI_ENC, cy - LICON / 2 - 0.005,
                                                        cx + LICON / 2 + LI_ENC, cy + LICON / 2 + 0.005)))
    if implant:
        gates = info["gates"][0]
        for g in info["gates"][1:]:
            gates = gates.join(g)
        implants(cell, info["diff"], pmos, lvt, gates.join(info["diff"]), well)
    return info


def poly_contact(cell, x, y, metal=True):
    """A poly licon with npc, li and (with metal) met1 pads; the poly around it is the caller's."""
    h = LICON / 2
    box(cell, "licon", x - h, y - h, x + h, y + h)
    box(cell, "npc", x - h - NPC_ENC, y - h - NPC_ENC, x + h + NPC_ENC, y + h + NPC_ENC)
    li = box(cell, "li", x - h, y - h - LI_ENC, x + h, y + h + LI_ENC)
    m1 = None
    if metal:
        box(cell, "mcon", x - h, y - h, x + h, y + h)
        m1 = box(cell, "met1", x - h - 0.06, y - h - 0.06, x + h + 0.06, y + h + 0.06)
    return li, m1


def unit_row(cell, x, y, n, w, l, pmos=False, lvt=False, gap=None):
    """n unit transistors turned upright (source at the bottom) under one poly plate, at a pitch of
    w + gap, with one dummy at each end on poly of its own. The plate is contacted between units
    and joined by a met1 bus. Each dummy's gate, source and drain meet on a met1 tie on its outer
    side, which the caller takes to a rail. Returns units, dummies, gate, ties, box, pitch."""
    gap = gap if gap is not None else (0.7 if pmos else 0.6)
    assert n >= 2 and gap >= 2 * (PC_P if pmos else PC_N) + LICON + 0.02, "unit_row"
    pitch = w + gap
    stripes = [mosfet(cell, x + k * pitch, y, w, l, 1, pmos, lvt, rot=True, implant=False) for k in range(n + 2)]
    active, dummy = stripes[1:-1], [stripes[0], stripes[-1]]

    # gate plate, contacted between units
    gy1, gy2 = y + SD, y + SD + l
    box(cell, "poly", active[0]["diff"].x1 - ENDCAP, gy1, active[-1]["diff"].x2 + ENDCAP, gy2)
    gy = snap((gy1 + gy2) / 2)
    for a, b in zip(active, active[1:]):
        poly_contact(cell, snap((a["diff"].x2 + b["diff"].x1) / 2), gy)
    bus = box(cell, "met1", active[0]["diff"].x2 + gap / 2 - 0.145, gy - 0.145,
              active[-1]["diff"].x1 - gap / 2 + 0.145, gy + 0.145)

    # dummies: a poly head outward, tied to their strips
    ties = []
    for left, d in zip((True, False), dummy):
        dx1, dx2 = d["diff"].x1, d["diff"].x2
        reach = PC_P + LICON + PC_ENC
        hx1, hx2 = (dx1 - reach, dx1) if left else (dx2, dx2 + reach)
        box(cell, "poly", hx1, max(gy - 0.185, gy1), hx2, min(gy + 0.185, gy2))
        cx = snap(dx1 - PC_P - LICON / 2 if left else dx2 + PC_P + LICON / 2)
        poly_contact(cell, cx, gy)
        bottom, top = d["strips"][0]["m1"], d["strips"][1]["m1"]
        ties.append(box(cell, "met1", cx - 0.145, bottom.y1, cx + 0.145, top.y2))
        for pad in (bottom, top):
            box(cell, "met1", min(cx - 0.145, pad.x1), pad.y1, max(cx + 0.145, pad.x2), pad.y2)
    extent = stripes[0]["diff"].join(stripes[-1]["diff"])
    rect(cell, "psdm" if pmos else "nsdm", extent.grow(IMPLANT_ENC))
    if lvt:
        rect(cell, "lvtn", extent.grow(LVTN_ENC + ENDCAP + 0.5, LVTN_ENC))
    return {"units": active, "dummies": dummy, "gate": bus, "ties": ties, "box": extent, "pitch": pitch}


def tap_ring(cell, x1, y1, x2, y2, pmos_well=False, width=TAP_W, sides="nsew"):
    """A tap ring (p tap, or n tap in its nwell) whose outer edge is the box, with li and met1
    along it; sides names the sides drawn. Returns the met1 of each side."""
    outer = Box(x1, y1, x2, y2)
    sides_boxes = {
        "s": Box(x1, y1, x2, y1 + width), "n": Box(x1, y2 - width, x2, y2),
        "w": Box(x1, y1, x1 + width, y2), "e": Box(x2 - width, y1, x2, y2),
    }
    metal = {}
    for side in sides:
        b = sides_boxes[side]
        rect(cell, "tap", b)

        # Keep the cuts clear of the corners, so that crossing sides' cuts never meet (licon.7).
        inset = width + 0.1
        if side in "sn":
            inner = Box(b.x1 + inset, b.y1, b.x2 - inset, b.y2)
            cut_row(cell, "licon", inner.x1 + 0.12, b.cy - LICON / 2, inner.x2 - 0.12, b.cy + LICON / 2)
            rect(cell, "li", Box(b.x1, b.cy - LICON / 2, b.x2, b.cy + LICON / 2))
            cut_row(cell, "mcon", inner.x1 + 0.1, b.cy - MCON / 2, inner.x2 - 0.1, b.cy + MCON / 2)
            metal[side] = rect(cell, "met1", Box(b.x1, b.cy - 0.145, b.x2, b.cy + 0.145))
        else:
            inner = Box(b.x1, b.y1 + inset, b.x2, b.y2 - inset)
            cut_row(cell, "licon", b.cx - LICON / 2, inner.y1 + 0.12, b.cx + LICON / 2, inner.y2 - 0.12)
            rect(cell, "li", Box(b.cx - LICON / 2, b.y1, b.cx + LICON / 2, b.y2))
            cut_row(cell, "mcon", b.cx - MCON / 2, inner.y1 + 0.1, b.cx + MCON / 2, inner.y2 - 0.1)
            metal[side] = rect(cell, "met1", Box(b.cx - 0.145, b.y1, b.cx + 0.145, b.y2))
        rect(cell, "nsdm" if pmos_well else "psdm", b.grow(IMPLANT_ENC))
    if pmos_well:
        rect(cell, "nwell", outer.grow(WELL_ENC))
    return metal


def mim(cell, x, y, w, l, contact_side=None, plate_margin=0.2):
    """A cap_mim_m3_1 from (x, y): met3 bottom plate, capm, via3 array (capm.4), met4 top plate.
    contact_side widens the bottom plate to 0.6 um on that side, where via2s may land 0.35 from
    the capm (capm.8). Other met3 keeps 1.34 um from the capm, other caps 1.2 um."""
    capm = box(cell, "capm", x, y, x + w, y + l)
    plate = capm.grow(plate_margin)
    landing = None
    if contact_side:
        grow = {"w": (0.6, 0, 0, 0), "s": (0, 0.6, 0, 0), "e": (0, 0, 0.6, 0), "n": (0, 0, 0, 0.6)}[contact_side]
        plate = plate.join(Box(capm.x1 - grow[0], capm.y1 - grow[1], capm.x2 + grow[2], capm.y2 + grow[3]))
        at = 0.35
        landing = {"w": Box(capm.x1 - at, capm.y1, capm.x1 - at, capm.y2),
                   "e": Box(capm.x2 + at, capm.y1, capm.x2 + at, capm.y2),
                   "s": Box(capm.x1, capm.y1 - at, capm.x2, capm.y1 - at),
                   "n": Box(capm.x1, capm.y2 + at, capm.x2, capm.y2 + at)}[contact_side]
    m3 = rect(cell, "met3", plate)
    inner = capm.grow(-0.14)
    cut_row(cell, "via3", inner.x1, inner.y1, inner.x2, inner.y2, 0.2, 0.3)
    m4 = rect(cell, "met4", capm.grow(-0.05))
    return {"capm": capm, "met3": m3, "met4": m4, "landing": landing}


def place(top, cell, x, y, mirror=False):
    trans = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, dbu(x), dbu(y))
    top.insert(db.CellInstArray(cell.cell_index(), trans))


class Device:
    def __init__(self, name, nets, model, params):
        self.name, self.nets, self.model, self.params = name, nets, model, params
        self.w, self.l = params.get("w"), params.get("l")

    def __repr__(self):
        return f"{self.name} {' '.join(self.nets)} w={self.w} l={self.l}"


def read_cell(name):
    """The devices of cells/NAME.spice, in order, and its ports."""
    text = open(os.path.join(ROOT, "cells", f"{name}.spice")).read()
    text = re.sub(r"\n\+", " ", text)
    ports, devices, inside = None, [], False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            k = next(i for i, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
            params = dict(word.split("=") for word in words[k + 1:])
            devices.append(Device(words[0], words[1:k], words[k], {key: float(v) for key, v in params.items()}))
    assert ports is not None, f"no subcircuit {name}"
    return ports, devices


def save(layout, top, argv):
    """Write the cell to the folder given (default build/gds)."""
    folder = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "gds")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{top.name}.gds")
    layout.write(path)
    extent = top.dbbox()
    print(f"wrote {os.path.relpath(path)}: {extent.width():.2f} x {extent.height():.2f} um")


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


if __name__ == "__main__":
    sys.exit("primitives only: run a cell's script")
