# First integrator layout
import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
OUT = os.path.join(HERE, "..", "build", "gds")

# ----------------------------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------------------------
# Numbers are in um on the 5 nm grid; rule names in comments are the kit's.
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
}
LABEL_TYPE = 5          # text purpose of a metal layer (68/5 labels met1)
METALS = ["li", "met1", "met2", "met3", "met4"]
CUTS = {("li", "met1"): "mcon", ("met1", "met2"): "via", ("met2", "met3"): "via2", ("met3", "met4"): "via3"}

GRID = 0.005
SD = 0.29               # contacted source/drain strip: licon 0.17 + 2 x 0.06 to the gate (licon.11) and diff edge
ENDCAP = 0.13           # poly past diff (poly.8)
LICON = 0.17
LICON_PITCH = 0.34      # licon.2 spacing 0.17
DIFF_ENC = 0.04         # diff around licon (licon.5a); 0.06 on one axis (licon.5c)
PC_P = 0.235            # poly licon to p diffusion (licon.9 + psdm.5a)
PC_N = 0.19             # poly licon to n diffusion (licon.14)
PC_ENC = 0.08           # poly around a poly licon on one axis (licon.8a; 0.05 on the other, licon.8)
NPC_ENC = 0.1           # npc around poly licon
LI_ENC = 0.08           # li around licon on one axis (li.5)
MCON = 0.17
MCON_PITCH = 0.36       # ct.2 spacing 0.19
IMPLANT_ENC = 0.125     # nsdm/psdm around diff or tap
WELL_ENC = 0.18         # nwell around p diff and n tap (difftap.8, .10)
LVTN_ENC = 0.18         # lvtn around the gate
TAP_W = 0.34            # guard-ring tap width
# a single cut with its pads: (cut size, lower pad, upper pad), each pad square and meeting the
# enclosure, two-edge enclosure and minimum-area rules of its layer
VIA_PADS = {"mcon": (0.17, 0.33, 0.32), "via": (0.15, 0.32, 0.32), "via2": (0.2, 0.37, 0.5),
            "via3": (0.2, 0.5, 0.5)}
CUT_SPACE = {"mcon": 0.19, "via": 0.17, "via2": 0.2, "via3": 0.2, "licon": 0.17}


def snap(v):
    return round(v / GRID) * GRID


def _dbu(v):
    return int(round(snap(v) * 1000))


class Box:
    """An axis-aligned rectangle in um."""

    def __init__(self, x1, y1, x2, y2):
        self.x1, self.x2 = sorted((x1, x2))
        self.y1, self.y2 = sorted((y1, y2))

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    @property
    def w(self):
        return self.x2 - self.x1

    @property
    def h(self):
        return self.y2 - self.y1

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def join(self, other):
        return Box(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))

    def __repr__(self):
        return f"Box({self.x1:.3f}, {self.y1:.3f}, {self.x2:.3f}, {self.y2:.3f})"


def box(cell, name, x1, y1, x2, y2):
    """Draw a rectangle on layer name and return it as a Box."""
    b = Box(x1, y1, x2, y2)
    index = cell.layout().layer(*LAYERS[name])
    cell.shapes(index).insert(db.Box(_dbu(b.x1), _dbu(b.y1), _dbu(b.x2), _dbu(b.y2)))
    return b


def rect(cell, name, b):
    return box(cell, name, b.x1, b.y1, b.x2, b.y2)


def label(cell, metal, text, x, y):
    """A port label on a metal's label purpose, at a point that lies on that metal."""
    index = cell.layout().layer(LAYERS[metal][0], LABEL_TYPE)
    cell.shapes(index).insert(db.Text(text, db.Trans(_dbu(x), _dbu(y))))


def hwire(cell, name, x1, x2, y, w):
    """A horizontal wire of width w centred on y."""
    return box(cell, name, x1, y - w / 2, x2, y + w / 2)


def vwire(cell, name, x, y1, y2, w):
    """A vertical wire of width w centred on x."""
    return box(cell, name, x - w / 2, y1, x + w / 2, y2)


def cut_row(cell, cut, x1, y1, x2, y2, size=None, space=None):
    """As many cuts of a layer as fit, evenly centred, in the box (the enclosure already taken off).
    Returns the cut boxes."""
    size = size or VIA_PADS.get(cut, (LICON,))[0]
    space = space or CUT_SPACE[cut]
    pitch = size + space
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    ox = snap((x1 + x2) / 2 - ((nx - 1) * pitch + size) / 2)
    oy = snap((y1 + y2) / 2 - ((ny - 1) * pitch + size) / 2)
    return [box(cell, cut, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size)
            for i in range(nx) for j in range(ny)]


def via(cell, x, y, lower, upper, nx=1, ny=1):
    """A via stack centred on (x, y) from metal lower up to metal upper (li, met1 ... met4), with
    nx by ny cuts on each level and square pads that meet every enclosure rule. Returns the pad of
    each metal by name."""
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


def place(top, cell, x, y, mirror=False):
    trans = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, int(round(x * 1000)), int(round(y * 1000)))
    top.insert(db.CellInstArray(cell.cell_index(), trans))


# ----------------------------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------------------------
class _Frame:
    """Local device coordinates (x along the current, y along the width) to the cell's. With rot,
    the device is turned a quarter: local x runs up and local y runs to the left from the origin's
    right edge, so a unit's source is at the bottom and its drain at the top."""

    def __init__(self, x, y, w, rot):
        self.x, self.y, self.w, self.rot = x, y, w, rot

    def box(self, x1, y1, x2, y2):
        if not self.rot:
            return Box(self.x + x1, self.y + y1, self.x + x2, self.y + y2)
        return Box(self.x + self.w - y1, self.y + x1, self.x + self.w - y2, self.y + x2)


def implants(cell, diff, pmos, lvt=False, gates=None, well=False):
    """Implant (and well, lvtn) shapes around a device's or a row's diffusion box."""
    rect(cell, "psdm" if pmos else "nsdm", diff.grow(IMPLANT_ENC))
    if lvt:
        rect(cell, "lvtn", (gates or diff).grow(LVTN_ENC))
    if well:
        rect(cell, "nwell", diff.grow(WELL_ENC))


def mosfet(cell, x, y, w, l, nf=1, pmos=False, lvt=False, rot=False, contacts=None, heads=None,
           implant=True, well=False, metal=True):
    """A MOSFET with nf fingers of width w and length l, its diffusion's lower-left corner at (x, y).

    Fingers run as vertical poly across a horizontal diffusion (rot turns the whole a quarter, for
    unit rows). The source/drain strips are numbered 0..nf from the left; contacts lists the strips
    that get licons, li, mcons and (with metal) a met1 strip (default all). heads gives, for each
    gate, 'n' or 's' for a poly contact head above or below the diffusion (li pad), or None (with
    rot, 'n' is to the left). implant draws nsdm/psdm (and lvtn for lvt); well draws the nwell of
    a pfet (its tap is the caller's).

    Returns a dict: diff (Box), strips (per strip: dict with li and m1 Boxes, or None), gates
    (poly Boxes over the channel region), heads (per gate: li Box or None), poly (all poly Boxes)."""
    frame = _Frame(x, y, w, rot)
    length = nf * l + (nf + 1) * SD
    contacts = list(range(nf + 1)) if contacts is None else contacts
    heads = heads or [None] * nf
    info = {"diff": rect(cell, "diff", frame.box(0, 0, length, w)), "strips": [], "gates": [], "heads": [], "poly": []}
    # source/drain strips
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
        li = rect(cell, "li", frame.box(sx, li_lo, sx + LICON, li_hi))
        strip = {"li": li, "m1": None}
        if metal:
            n_mcon = max(1, int((li_hi - li_lo - MCON) / MCON_PITCH + 1e-6) + 1)
            my = snap((li_lo + li_hi) / 2 - ((n_mcon - 1) * MCON_PITCH + MCON) / 2)
            for k in range(n_mcon):
                rect(cell, "mcon", frame.box(sx, my + k * MCON_PITCH, sx + MCON, my + k * MCON_PITCH + MCON))
            m_lo, m_hi = my - 0.06, my + (n_mcon - 1) * MCON_PITCH + MCON + 0.06
            if m_hi - m_lo < 0.37:  # met1 minimum area (m1.6) for a lone strip
                m_lo, m_hi = (m_lo + m_hi) / 2 - 0.185, (m_lo + m_hi) / 2 + 0.185
            strip["m1"] = rect(cell, "met1", frame.box(sx - 0.03, m_lo, sx + LICON + 0.03, m_hi))
        info["strips"].append(strip)
    # gates and heads
    for i in range(nf):
        gx = SD + i * (l + SD)
        lo, hi = -ENDCAP, w + ENDCAP
        head = heads[i]
        if head:
            reach = PC_P + LICON + PC_ENC  # licon at PC_P from the diffusion, poly beyond it
            lo, hi = (lo, w + reach) if head == "n" else (-reach, hi)
        poly = rect(cell, "poly", frame.box(gx, lo, gx + l, hi))
        info["poly"].append(poly)
        info["gates"].append(frame.box(gx, 0, gx + l, w))
        if head:
            cy = w + PC_P + LICON / 2 if head == "n" else -PC_P - LICON / 2
            cx = gx + l / 2
            rect(cell, "licon", frame.box(cx - LICON / 2, cy - LICON / 2, cx + LICON / 2, cy + LICON / 2))
            rect(cell, "npc", frame.box(cx - LICON / 2 - NPC_ENC, cy - LICON / 2 - NPC_ENC,
                                        cx + LICON / 2 + NPC_ENC, cy + LICON / 2 + NPC_ENC))
            info["heads"].append(rect(cell, "li", frame.box(cx - LICON / 2 - LI_ENC, cy - LICON / 2 - 0.005,
                                                            cx + LICON / 2 + LI_ENC, cy + LICON / 2 + 0.005)))
        else:
            info["heads"].append(None)
    if implant:
        gates = info["gates"][0]
        for g in info["gates"][1:]:
            gates = gates.join(g)
        implants(cell, info["diff"], pmos, lvt, gates.join(info["diff"]), well)
    return info


def poly_contact(cell, x, y, metal=True):
    """A poly licon centred on (x, y) with npc, an li pad and (with metal) an mcon and met1 pad.
    The poly around it is the caller's (at least 0.05 of it, 0.08 on one axis). Returns the li
    and met1 pads."""
    h = LICON / 2
    box(cell, "licon", x - h, y - h, x + h, y + h)
    box(cell, "npc", x - h - NPC_ENC, y - h - NPC_ENC, x + h + NPC_ENC, y + h + NPC_ENC)
    li = box(cell, "li", x - h, y - h - LI_ENC, x + h, y + h + LI_ENC)
    m1 = None
    if metal:
        box(cell, "mcon", x - h, y - h, x + h, y + h)
        m1 = box(cell, "met1", x - h - 0.06, y - h - 0.06, x + h + 0.06, y + h + 0.06)
    return li, m1


def unit_row(cell, x, y, n, w, l, pmos=False, lvt=False, gap=None, dummies=1):
    """A row of n matched unit transistors (w/l, one finger each), turned so that each is a vertical
    stripe with its source at the bottom and its drain at the top, side by side at a pitch of w + gap,
    under one poly plate; plus `dummies` units at each end on poly of their own. The plate is
    contacted in the gaps between active units (licon, li, mcon) and joined by a met1 bus over it.

    The row's first stripe has its lower-left corner at (x, y). Implants (and lvtn) cover the row;
    the nwell is the caller's. Returns a dict: units (active unit infos as from mosfet, left to
    right), dummies (dummy unit infos), gate (the met1 gate bus Box), dummy_gates (per dummy, the
    met1 pad of its gate contact), ties (per dummy, the met1 strip on its outer side that joins its
    gate, source and drain: the caller ties it to the rail), plate (poly Box), box (the row's
    diffusion extent), pitch, gy (the plate's centre line).

    n >= 2 (the plate is contacted between units); dummies is 0 or 1; gap leaves room for a poly
    licon between stripes: at least 0.6 (0.19 to n diffusion, licon.14) or 0.7 for pfets (0.235)."""
    gap = gap if gap is not None else (0.7 if pmos else 0.6)
    assert n >= 2 and dummies in (0, 1) and gap >= 2 * (PC_P if pmos else PC_N) + LICON + 0.02, "unit_row"
    pitch = w + gap
    total = n + 2 * dummies
    stripes = []
    for k in range(total):
        stripes.append(mosfet(cell, x + k * pitch, y, w, l, 1, pmos, lvt, rot=True, implant=False))
    active = stripes[dummies:dummies + n]
    dummy = stripes[:dummies] + stripes[dummies + n:]
    gy1, gy2 = y + SD, y + SD + l
    plate = box(cell, "poly", active[0]["diff"].x1 - ENDCAP, gy1, active[-1]["diff"].x2 + ENDCAP, gy2)
    # gate contacts in the gaps between active stripes, joined by a met1 bus across the plate
    gy = snap((gy1 + gy2) / 2)
    for a, b in zip(active, active[1:]):
        poly_contact(cell, snap((a["diff"].x2 + b["diff"].x1) / 2), gy)
    bus = box(cell, "met1", active[0]["diff"].x2 + gap / 2 - 0.145, gy - 0.145,
              active[-1]["diff"].x1 - gap / 2 + 0.145, gy + 0.145)
    # each dummy's poly gets a head on the row's outer side with a contact
    dummy_gates, ties = [], []
    for k, d in enumerate(dummy):
        left = k < dummies
        dx1, dx2 = d["diff"].x1, d["diff"].x2
        reach = PC_P + LICON + PC_ENC
        hx1, hx2 = (dx1 - reach, dx1) if left else (dx2, dx2 + reach)
        box(cell, "poly", hx1, max(gy - 0.185, gy1), hx2, min(gy + 0.185, gy2))
        cx = dx1 - PC_P - LICON / 2 if left else dx2 + PC_P + LICON / 2
        dummy_gates.append(poly_contact(cell, snap(cx), gy)[1])
        # tie: a met1 strip on the outer side joins the dummy's gate, source and drain
        bottom, top = d["strips"][0]["m1"], d["strips"][1]["m1"]
        tx1, tx2 = (cx - 0.145, cx + 0.145)
        ties.append(box(cell, "met1", tx1, bottom.y1, tx2, top.y2))
        for pad in (bottom, top):
            box(cell, "met1", min(tx1, pad.x1), pad.y1, max(tx2, pad.x2), pad.y2)
    extent = stripes[0]["diff"].join(stripes[-1]["diff"])
    rect(cell, "psdm" if pmos else "nsdm", extent.grow(IMPLANT_ENC))
    if lvt:
        rect(cell, "lvtn", extent.grow(LVTN_ENC + ENDCAP + 0.5, LVTN_ENC))
    return {"units": active, "dummies": dummy, "gate": bus, "dummy_gates": dummy_gates, "ties": ties, "plate": plate,
            "box": extent, "pitch": pitch, "gy": gy}


def tap_ring(cell, x1, y1, x2, y2, pmos_well=False, width=TAP_W, sides="nsew"):
    """A guard ring of tap (p tap in the substrate, or n tap in an nwell with pmos_well) whose outer
    edge is the box; licons, li, mcons and a met1 ring along it. sides names the sides drawn (a
    partial ring is a tap strip). Returns the met1 Boxes of the sides by letter."""
    outer = Box(x1, y1, x2, y2)
    sides_boxes = {
        "s": Box(x1, y1, x2, y1 + width), "n": Box(x1, y2 - width, x2, y2),
        "w": Box(x1, y1, x1 + width, y2), "e": Box(x2 - width, y1, x2, y2),
    }
    metal = {}
    for side in sides:
        b = sides_boxes[side]
        rect(cell, "tap", b)
        # contacts keep clear of the corners so that crossing sides' cuts never meet; licons sit
        # 0.12 inside the tap along the side (licon.7)
        inset = width + 0.1
        if side in "sn":
            inner = Box(b.x1 + inset, b.y1, b.x2 - inset, b.y2)
            cut_row(cell, "licon", inner.x1 + 0.12, b.cy - LICON / 2, inner.x2 - 0.12, b.cy + LICON / 2)
        else:
            inner = Box(b.x1, b.y1 + inset, b.x2, b.y2 - inset)
            cut_row(cell, "licon", b.cx - LICON / 2, inner.y1 + 0.12, b.cx + LICON / 2, inner.y2 - 0.12)
        if side in "sn":
            rect(cell, "li", Box(b.x1, b.cy - LICON / 2, b.x2, b.cy + LICON / 2))
            cut_row(cell, "mcon", inner.x1 + 0.1, b.cy - MCON / 2, inner.x2 - 0.1, b.cy + MCON / 2)
            metal[side] = rect(cell, "met1", Box(b.x1, b.cy - 0.145, b.x2, b.cy + 0.145))
        else:
            rect(cell, "li", Box(b.cx - LICON / 2, b.y1, b.cx + LICON / 2, b.y2))
            cut_row(cell, "mcon", b.cx - MCON / 2, inner.y1 + 0.1, b.cx + MCON / 2, inner.y2 - 0.1)
            metal[side] = rect(cell, "met1", Box(b.cx - 0.145, b.y1, b.cx + 0.145, b.y2))
        rect(cell, "nsdm" if pmos_well else "psdm", b.grow(IMPLANT_ENC))
    if pmos_well:
        rect(cell, "nwell", outer.grow(WELL_ENC))
    return metal


def mim(cell, x, y, w, l, contact_side=None, plate_margin=0.2):
    """A MIM capacitor (cap_mim_m3_1) of w by l with its capm's lower-left corner at (x, y): a met3
    bottom plate around it, a via3 array on the capm (0.14 inside it, capm.4) and a met4 top plate
    over the capm. contact_side ('w', 'e', 's' or 'n') widens the bottom plate's margin on that side
    to 0.6 um, where via2s to met2 may land (0.25 from the capm, capm.8). Returns a dict of Boxes:
    capm, met3, met4 and, with contact_side, landing (the line along which via2 centres may sit).
    Other met3 keeps 1.34 um from the capm (capm.11), other caps' plates 1.2 um from this one's."""
    capm = box(cell, "capm", x, y, x + w, y + l)
    plate = capm.grow(plate_margin)
    landing = None
    if contact_side:
        grow = {"w": (0.6, 0, 0, 0), "s": (0, 0.6, 0, 0), "e": (0, 0, 0.6, 0), "n": (0, 0, 0, 0.6)}[contact_side]
        plate = plate.join(Box(capm.x1 - grow[0], capm.y1 - grow[1], capm.x2 + grow[2], capm.y2 + grow[3]))
        at = 0.35
        landing = {"w": Box(capm.x1 - at, capm.y1, capm.x1 - at, capm.y2), "e": Box(capm.x2 + at, capm.y1, capm.x2 + at, capm.y2),
                   "s": Box(capm.x1, capm.y1 - at, capm.x2, capm.y1 - at), "n": Box(capm.x1, capm.y2 + at, capm.x2, capm.y2 + at)}[contact_side]
    m3 = rect(cell, "met3", plate)
    inner = capm.grow(-0.14)
    cut_row(cell, "via3", inner.x1, inner.y1, inner.x2, inner.y2, 0.2, 0.3)
    m4 = rect(cell, "met4", capm.grow(-0.05))
    return {"capm": capm, "met3": m3, "met4": m4, "landing": landing}


# ----------------------------------------------------------------------------------------------
# ota1
# ----------------------------------------------------------------------------------------------
PSRC_PATTERN = "ABBA" * 5          # 20 pfet sources, common centroid along the row
PAIR_PATTERN = "AABBBBAAAABBBBAA"  # 16 input-pair fingers (8 of XM1, 8 of XM2), common centroid
SINK_PATTERN = "ABBAABBAAB"        # 10 sinks and, above each, the nfet cascode of the same side
BUS_W = 0.4                        # met2 buses
BUS_PITCH = 0.7
STUB_W = 0.3                       # met1 stubs from a contact pad to a bus


def ring_top(metal):
    return metal["n"].y2


def ring_bottom(metal):
    return metal["s"].y1


def stub(cell, x, y1, y2, w=STUB_W):
    """A vertical met1 stub."""
    return vwire(cell, "met1", x, min(y1, y2), max(y1, y2), w)


def drop(cell, pad, y, via_to=True):
    """From a met1 contact pad, a stub to height y with a via1 there (to a met2 bus centred on y)."""
    stub(cell, pad.cx, pad.cy, y)
    if via_to:
        via(cell, pad.cx, y, "met1", "met2")


def draw_ota1(layout):
    top = layout.create_cell("ota1")
    c = top
    ring = {}

    # ============================ NMOS block (p-tap ring, VSS) ============================
    # left column: tail row, above it the input pair; right column: sinks, above them the nfet
    # cascodes; a tap strip between the columns.
    y_row = 0.84                                   # bottom of the two long rows
    x_tail = 2.0
    tail = unit_row(c, x_tail, y_row, 10, 0.5, 20, lvt=True)
    # pair: dummy island, 16 fingers, dummy island
    y_pair = y_row + 2 * SD + 20 + 0.55 + BUS_PITCH + 0.32
    x_pd = 1.34
    pair_len = 16 * 1 + 17 * SD
    dummy_len = 1 + 2 * SD
    x_pair = x_pd + dummy_len + 0.27
    heads = ["n" if p == "A" else "s" for p in PAIR_PATTERN]
    pair = mosfet(c, x_pair, y_pair, 6, 1, 16, lvt=True, heads=heads, implant=False)
    pdl = mosfet(c, x_pd, y_pair, 6, 1, 1, lvt=True, heads=["n"], implant=False)
    pdr = mosfet(c, x_pair + pair_len + 0.27, y_pair, 6, 1, 1, lvt=True, heads=["n"], implant=False)
    pair_box = pdl["diff"].join(pdr["diff"])
    rect(c, "nsdm", pair_box.grow(IMPLANT_ENC))
    rect(c, "lvtn", Box(pair_box.x1, pair_box.y1 - 0.5, pair_box.x2, pair_box.y2 + 0.5).grow(LVTN_ENC))
    x_mid = pair_box.x2 + 1.0                      # tap strip between the columns
    x_sink = x_mid + 0.34 + 1.0 + 0.5
    sink = unit_row(c, x_sink, y_row, 10, 0.5, 20, lvt=True, gap=0.9)
    y_casc = y_row + 2 * SD + 20 + 0.55 + BUS_PITCH + 0.55
    ncas = unit_row(c, x_sink - 0.15, y_casc, 10, 0.8, 1, lvt=True, gap=0.6)
    x_n2 = sink["box"].x2 + 0.5 + 1.0
    y_n2 = y_pair + 6 + 0.32 + 2 * BUS_PITCH + 0.55   # top ring's lower edge
    ring["n"] = tap_ring(c, 0, 0, x_n2 + 0.34, y_n2 + 0.34)
    mid = tap_ring(c, x_mid, 0, x_mid + 0.34, y_n2 + 0.34, sides="w")["w"]
    vss_s = ring["n"]["s"]

    # tail: sources and dummies down to the ring, drains up to the TAIL bus
    y_tailbus = tail["box"].y2 + 0.55
    for u in tail["units"]:
        drop(c, u["strips"][0]["m1"], vss_s.cy, via_to=False)
        drop(c, u["strips"][1]["m1"], y_tailbus, via_to=False)
    for t in tail["ties"]:
        stub(c, t.cx, t.y1, vss_s.cy, t.w)
    # sinks and cascodes: sources of the sinks to the ring, sink drains joined to the cascode
    # sources of the same side above them and to the SN / SP bus; cascode drains to OUTN / OUTP
    for t in sink["ties"]:
        stub(c, t.cx, t.y1, vss_s.cy, t.w)
    for t, u in zip(ncas["ties"], sink["ties"]):
        stub(c, t.cx, t.y2, u.y2, u.w)
    y_sn, y_sp = sink["box"].y2 + 0.55, sink["box"].y2 + 0.55 + BUS_PITCH
    y_on, y_op = ncas["box"].y2 + 0.55, ncas["box"].y2 + 0.55 + BUS_PITCH
    for side, s_unit, c_unit in zip(SINK_PATTERN, sink["units"], ncas["units"]):
        drop(c, s_unit["strips"][0]["m1"], vss_s.cy, via_to=False)
        low, high = s_unit["strips"][1]["m1"], c_unit["strips"][0]["m1"]
        stub(c, low.cx, low.cy, high.cy)
        via(c, low.cx, y_sn if side == "A" else y_sp, "met1", "met2")
        drop(c, c_unit["strips"][1]["m1"], y_on if side == "A" else y_op)
    for y in (y_sn, y_sp):
        hwire(c, "met2", sink["box"].x1 - 0.2, sink["box"].x2 + 0.2, y, BUS_W)
    hwire(c, "met1", tail["box"].x1 - 0.2, pair["strips"][-1]["m1"].x2, y_tailbus, BUS_W)  # TAIL

    # input pair: sources down to TAIL, drains up to FN / FP; A gates (INP) joined above, B gates
    # (INN) below, each by a met2 strap
    y_inn, y_inp = y_pair - PC_P - LICON / 2, y_pair + 6 + PC_P + LICON / 2
    y_fn, y_fp = y_inp + BUS_PITCH, y_inp + 2 * BUS_PITCH
    for j, strip in enumerate(pair["strips"]):
        pad = strip["m1"]
        if j % 2 == 0:
            drop(c, pad, y_tailbus, via_to=False)
        else:
            drop(c, pad, y_fn if PAIR_PATTERN[j - 1] == "A" else y_fp)
    for h in pair["heads"]:
        via(c, h.cx, h.cy, "li", "met2")
    hwire(c, "met2", 0, pair_box.x2 - 0.3, y_inn, BUS_W)
    hwire(c, "met2", 0, pair_box.x2 - 0.3, y_inp, BUS_W)
    hwire(c, "met2", pair["strips"][0]["m1"].x1, pair["strips"][-1]["m1"].x2, y_fn, BUS_W)
    hwire(c, "met2", pair["strips"][0]["m1"].x1, pair["strips"][-1]["m1"].x2, y_fp, BUS_W)
    label(c, "met2", "INN", 0.2, y_inn)
    label(c, "met2", "INP", 0.2, y_inp)
    # pair dummies: gate, source and drain on VSS (the west ring, the middle tap strip)
    for d, rail_x in ((pdl, ring["n"]["w"].cx), (pdr, mid.cx)):
        h = d["heads"][0]
        pads = via(c, h.cx, h.cy, "li", "met1")
        s0, s1 = d["strips"][0]["m1"], d["strips"][1]["m1"]
        box(c, "met1", s0.x1, s0.y1, s0.x2, pads["met1"].y2)
        box(c, "met1", s1.x1, s1.y1, s1.x2, pads["met1"].y2)
        box(c, "met1", s0.x1, pads["met1"].y1, s1.x2, pads["met1"].y2)
        hwire(c, "met1", min(rail_x, s0.cx), max(rail_x, s1.cx), y_pair + 3, 0.3)

    # gates of the rows: VBN (tail) and CTRLG (sinks), VBNC (nfet cascodes) out to the west on met2
    g = tail["gate"]
    via(c, g.x1 + 0.16, g.cy, "met1", "met2")
    hwire(c, "met2", 0, g.x1 + 0.32, g.cy, 0.32)
    label(c, "met2", "VBN", 0.2, g.cy)
    via(c, g.x2 - 0.16, g.cy, "met1", "met2")
    y_vbn_east = g.cy - 2.0
    vwire(c, "met2", g.x2 - 0.16, y_vbn_east - 0.16, g.cy, 0.32)
    hwire(c, "met2", g.x2 - 0.32, ring["n"]["e"].x2, y_vbn_east, 0.32)
    g = sink["gate"]
    via(c, g.x1 + 0.16, g.cy, "met1", "met2")
    y_ctrlg = g.cy + 2.0
    vwire(c, "met2", g.x1 + 0.16, g.cy, y_ctrlg + 0.16, 0.32)
    hwire(c, "met2", 0, g.x1 + 0.32, y_ctrlg, 0.32)
    label(c, "met2", "CTRLG", 0.2, y_ctrlg)
    g = ncas["gate"]
    via(c, g.x1 + 0.16, g.cy, "met1", "met2")
    hwire(c, "met2", 0, g.x1 + 0.32, g.cy, 0.32)
    label(c, "met2", "VBNC", 0.2, g.cy)
    # output buses above the nfet cascodes
    for y in (y_on, y_op):
        hwire(c, "met2", ncas["box"].x1 - 0.2, ring["n"]["e"].x2, y, BUS_W)
    label(c, "met1", "VSS", vss_s.cx, vss_s.cy)

    # ============================ PMOS block (n-tap ring in its nwell, VDD) ==================
    # bottom to top: OUTN / OUTP buses, the pfet cascodes (one under every other source slot),
    # FN / FP buses, the pfet sources (20 units, ABBA...), VDD at the ring's north side.
    y_p0 = y_n2 + 0.34 + 1.5
    y_pon, y_pop = y_p0 + 0.34 + 0.55, y_p0 + 0.34 + 0.55 + BUS_PITCH
    x_pc = 1.5
    pcas = unit_row(c, x_pc, y_pop + 0.55, 10, 0.8, 1, pmos=True, gap=2.2)
    y_pfp, y_pfn = pcas["box"].y2 + 0.55, pcas["box"].y2 + 0.55 + BUS_PITCH
    psrc = unit_row(c, x_pc + 1.5, y_pfn + 0.55, 20, 0.8, 10, pmos=True, gap=0.7)
    x_p2 = pcas["box"].x2 + 0.5 + 0.7
    y_p2 = psrc["box"].y2 + 0.5
    ring["p"] = tap_ring(c, 0, y_p0, x_p2 + 0.34, y_p2 + 0.34, pmos_well=True)
    vdd_n = ring["p"]["n"]
    for u in psrc["units"]:
        drop(c, u["strips"][1]["m1"], vdd_n.cy, via_to=False)
    for t in psrc["ties"]:
        stub(c, t.cx, t.y2, vdd_n.cy, t.w)
    for t in pcas["ties"]:
        stub(c, t.cx, t.y1, ring["p"]["s"].cy, t.w)
    # the cascodes sit under the even source slots, each under a source of its own side, and one
    # stub joins the two and the FN / FP bus
    for k, (side, u) in enumerate(zip(PSRC_PATTERN, psrc["units"])):
        pad = u["strips"][0]["m1"]
        y_bus = y_pfn if side == "A" else y_pfp
        if k % 2 == 0:
            casc = pcas["units"][k // 2]
            stub(c, pad.cx, pad.cy, casc["strips"][1]["m1"].cy)
            via(c, pad.cx, y_bus, "met1", "met2")
            drop(c, casc["strips"][0]["m1"], y_pon if side == "A" else y_pop)
        else:
            drop(c, pad, y_bus)
    for y in (y_pfn, y_pfp):
        hwire(c, "met2", psrc["box"].x1 - 0.2, psrc["box"].x2 + 0.2, y, BUS_W)
    for y in (y_pon, y_pop):
        hwire(c, "met2", pcas["box"].x1 - 0.2, pcas["box"].x2 + 0.2, y, BUS_W)
    for row, name in ((psrc, "VBP"), (pcas, "VBPC")):
        g = row["gate"]
        via(c, g.x1 + 0.16, g.cy, "met1", "met2")
        hwire(c, "met2", 0, g.x1 + 0.32, g.cy, 0.32)
        label(c, "met2", name, 0.2, g.cy)
    label(c, "met1", "VDD", vdd_n.cx, vdd_n.cy)

    # ============================ trunks between the blocks (met3) ============================
    def trunk(x, y1, y2, w=0.5):
        via(c, x, y1, "met2", "met3")
        via(c, x, y2, "met2", "met3")
        return vwire(c, "met3", x, min(y1, y2) - 0.25, max(y1, y2) + 0.25, w)

    x_fn = pair["strips"][4]["m1"].cx + 0.645
    trunk(x_fn, y_fn, y_pfn)
    trunk(x_fn + 1.29 * 2, y_fp, y_pfp)
    x_out = ncas["units"][0]["diff"].cx + 0.7
    trunk(x_out, y_on, y_pon)
    trunk(x_out + 1.4, y_op, y_pop)

    # ============================ CMFB: switches ============================================
    # Two 4-finger devices per type share diffusion along their chains:
    #   SWB: OUTP -P2- RB1 -P1- VCM -P1- RB2 -P2- OUTN      SWT: CTRLF -P2- RT1 -P1- VBN -P1- RT2 -P2- CTRLF
    # the nfets (gates P1, P2) in a p-tap ring, the pfets (gates P1B, P2B) above in an n-tap ring,
    # each nfet strip joined to the pfet strip above it by a met3 line (a transmission gate).
    nets_b = ["OUTP", "RB1", "VCM", "RB2", "OUTN"]
    nets_t = ["CTRLF", "RT1", "VBN", "RT2", "CTRLF"]
    x_f0 = ring["n"]["e"].x2 + 2.0
    x_sw = x_f0 + 0.34 + 0.8
    sw_len = 4 * 0.5 + 5 * SD
    y_d = y_on - 3.15                                # nfet switches' diffusion: OUTN, OUTP pass between the rings
    y_pd = y_d + 6.68                                # pfet switches' diffusion
    n_heads, p_heads = ["s", "n", "n", "s"], ["n", "s", "s", "n"]
    nsw = [mosfet(c, x_sw + k * (sw_len + 1.0), y_d, 0.5, 0.5, 4, lvt=True, heads=n_heads) for k in range(2)]
    psw = [mosfet(c, x_sw + k * (sw_len + 1.0), y_pd, 0.5, 0.5, 4, pmos=True, heads=p_heads) for k in range(2)]
    x_strap = nsw[1]["diff"].x2 + 0.6
    x_f1 = x_strap + 0.5 + 0.34
    ring["ns"] = tap_ring(c, x_f0, y_d - 1.34, x_f1, y_d + 2.94)
    ring["ps"] = tap_ring(c, x_f0, y_d + 4.44, x_f1, y_pd + 1.76, pmos_well=True)
    # gate straps (li along the heads) and their exits east on met2
    for devs, side, name in ((nsw, "n", "P1"), (nsw, "s", "P2"), (psw, "s", "P1B"), (psw, "n", "P2B")):
        heads = [h for d in devs for h in d["heads"] if h is not None and (h.cy > d["diff"].cy) == (side == "n")]
        y = heads[0].cy
        box(c, "li", heads[0].x1, heads[0].y1, x_strap + 0.165, heads[0].y2)
        via(c, x_strap, y, "li", "met2")
        hwire(c, "met2", x_strap - 0.16, x_f1 + 0.6, y, 0.32)
        label(c, "met2", name, x_f1 + 0.45, y)
    # strips: stubs to staggered via stacks, met3 lines between the nfet and the pfet strip
    y_nv = [y_d + 1.3, y_d + 2.1]
    y_pv = [y_d + 6.08, y_d + 5.28]
    lines = {}
    for k in range(2):
        for j in range(5):
            npad, ppad = nsw[k]["strips"][j]["m1"], psw[k]["strips"][j]["m1"]
            stub(c, npad.cx, npad.cy, y_nv[j % 2])
            via(c, npad.cx, y_nv[j % 2], "met1", "met3")
            stub(c, ppad.cx, ppad.cy, y_pv[j % 2])
            via(c, ppad.cx, y_pv[j % 2], "met1", "met3")
            lines[(k, j)] = [npad.cx, y_nv[j % 2], y_pv[j % 2]]
    col = {}                                         # net: (device, strip) of its line (CTRLF: the first)
    for k, nets in enumerate((nets_b, nets_t)):
        for j, net in enumerate(nets):
            col.setdefault(net, (k, j))

    def tap(key, y, x_to):
        """From strip line key, a via2 at height y and a met2 tap to x_to."""
        lines[key][1:] = [min(lines[key][1], y), max(lines[key][2], y)]
        x = lines[key][0]
        via(c, x, y, "met2", "met3")
        return hwire(c, "met2", min(x, x_to) - 0.185, max(x, x_to) + 0.185, y, 0.37)

    # the amplifier's outputs and VBN come in from the west on met2
    tap(col["OUTN"], y_on, ring["n"]["e"].x1)
    tap(col["OUTP"], y_op, ring["n"]["e"].x1)
    tap(col["VBN"], y_vbn_east, ring["n"]["e"].x1)

    # ============================ CMFB: capacitors ===========================================
    # a column east of the switches: XCR1, XCS1 above the switch rows, XCS2, XCR2 below; bottom
    # plates reached by via2 in a wider west margin of the met3, top plates by met4 out to a via
    # stack 1.45 um clear of the capm (capm.11)
    x_cap = x_f1 + 3.0
    y_sw_top, y_sw_bottom = ring_top(ring["ps"]), ring_bottom(ring["ns"])
    caps = {}
    for name, size, y1 in (("XCS1", 6, y_sw_top), ("XCR1", 4, y_sw_top + 6 + 2.0),
                           ("XCS2", 6, y_sw_bottom - 6), ("XCR2", 4, y_sw_bottom - 6 - 2.0 - 4)):
        caps[name] = mim(c, x_cap, y1, size, size, contact_side="w")
    x_bot, x_top = caps["XCS1"]["landing"].x1, x_cap - 1.7

    def bottom(cap, key):
        """The bottom plate: a via2 on its landing, 1 um above the capm's lower edge, and a tap."""
        y = caps[cap]["capm"].y1 + 1.0
        tap(key, y, x_bot)
        box(c, "via2", x_bot - 0.1, y - 0.1, x_bot + 0.1, y + 0.1)

    def top_plate(cap, key):
        """The top plate: met4 out west to a via stack 1.45 um from the capm, 1 um below its top."""
        y = caps[cap]["capm"].y2 - 1.0
        tap(key, y, x_top)
        via(c, x_top, y, "met2", "met4")
        box(c, "met4", x_top - 0.25, y - 0.25, x_cap + 0.5, y + 0.25)
        return y

    bottom("XCR1", col["RB1"])
    top_plate("XCR1", col["RT1"])
    bottom("XCS1", col["OUTP"])
    y_ctrlf = top_plate("XCS1", col["CTRLF"])
    tap((1, 4), y_ctrlf, lines[col["CTRLF"]][0])     # SWT's second CTRLF strip
    bottom("XCS2", col["OUTN"])
    bottom("XCR2", col["RB2"])
    top_plate("XCR2", col["RT2"])
    # the sense caps' top plates (CTRLF) joined on met4 along their east edges
    box(c, "met4", x_cap + 5.2, caps["XCS2"]["met4"].y1, x_cap + 5.95, caps["XCS1"]["met4"].y2)
    for key, (x, y1, y2) in lines.items():
        vwire(c, "met3", x, y1, y2, 0.34)
    label(c, "met3", "VCM", lines[col["VCM"]][0], lines[col["VCM"]][2])
    label(c, "met2", "CTRLF", lines[col["CTRLF"]][0], y_ctrlf)
    label(c, "met2", "OUTN", ring["n"]["e"].x1, y_on)
    label(c, "met2", "OUTP", ring["n"]["e"].x1, y_op)

    # supplies: the switch rings to the amplifier's rings
    hwire(c, "met1", ring["n"]["e"].cx, ring["ns"]["w"].cx, y_d - 0.5, 0.6)
    vwire(c, "met1", ring["ps"]["w"].cx, ring["ps"]["n"].cy, y_p0 + 1.0 + 0.3, 0.6)
    hwire(c, "met1", ring["p"]["e"].cx, ring["ps"]["w"].cx + 0.3, y_p0 + 1.0, 0.6)
    return top


# ----------------------------------------------------------------------------------------------
# int1_sw
# ----------------------------------------------------------------------------------------------
# rules and pitches (um)
HEAD_W = 0.27           # poly pad of a short gate's contact
LIFT = 0.05             # extra head offset in the bootstrap, for li and met1 spacing
RING_IN = 0.45          # diffusion to tap ring
WELL_GAP = 0.3          # nwell to p tap
LINE = 0.2              # met2 inside a cell
STUB = 0.28             # met2 stubs in the channel
TRACK = 0.4             # met3 tracks
TRACK_PITCH = 0.7
AXIS_GAP = 0.7          # CT wells of XBIP and XBIN 1.29 apart (nwell.2a)
SWITCH_GAP = 0.9        # keeps the switches' stubs off XBIP's

# channel tracks from the top; pairs lie on opposite halves
TRACKS = [["VREFP"], ["INP", "INN"], ["P1D"], ["DPB", "DNB"], ["CSPB", "CSNB"], ["P1DB"], ["DP"],
          ["DN"], ["P1"], ["P2"], ["VCM"], ["VREFN"]]
TRACK_NETS = {net for nets in TRACKS for net in nets}
UNUSED = ["P1B", "P2B", "P2D", "P2DB"]

# left bootstraps: S, D, PH, PHB
BOOTS = [("XBRP", "CSPB", "VREFP", "DP", "DPB"), ("XBIP", "INP", "CSPB", "P1D", "P1DB")]
MIRROR = {"CSPB": "CSNB", "INP": "INN", "DP": "DN", "DPB": "DNB", "DN": "DP", "XP": "XN", "CSPT": "CSNT"}


def mirror_net(net):
    return MIRROR.get(net, net)


def strip_contact(cell, cx, y, w):
    """Licons, li, mcons and a met1 pad down a source/drain strip."""
    n = max(1, int((w - 0.08 - LICON) / LICON_PITCH + 1e-6) + 1)
    ly = y + w / 2 - ((n - 1) * LICON_PITCH + LICON) / 2
    for k in range(n):
        box(cell, "licon", cx - LICON / 2, ly + k * LICON_PITCH, cx + LICON / 2, ly + k * LICON_PITCH + LICON)
    li_lo, li_hi = ly - LI_ENC, ly + (n - 1) * LICON_PITCH + LICON + LI_ENC
    li = box(cell, "li", cx - LICON / 2, li_lo, cx + LICON / 2, li_hi)
    m = max(1, int((li_hi - li_lo - MCON) / MCON_PITCH + 1e-6) + 1)
    my = (li_lo + li_hi) / 2 - ((m - 1) * MCON_PITCH + MCON) / 2
    for k in range(m):
        box(cell, "mcon", cx - MCON / 2, my + k * MCON_PITCH, cx + MCON / 2, my + k * MCON_PITCH + MCON)
    lo, hi = my - 0.06, my + (m - 1) * MCON_PITCH + MCON + 0.06
    if hi - lo < 0.37:
        lo, hi = (lo + hi) / 2 - 0.185, (lo + hi) / 2 + 0.185
    m1 = box(cell, "met1", cx - 0.115, lo, cx + 0.115, hi)
    return {"cx": cx, "cy": y + w / 2, "li": li, "m1": m1}


def chain(cell, x, y, w, strips, gates, pmos=False, contacts=None, implant=True):
    """A diffusion of width w from (x, y): strips of the given widths, gates between them.
    Only the strips listed in contacts (default all) are contacted."""
    diff = box(cell, "diff", x, y, x + sum(strips) + sum(gates), y + w)
    if implant:
        rect(cell, "psdm" if pmos else "nsdm", diff.grow(IMPLANT_ENC))
    out = {"diff": diff, "strips": [], "gates": []}
    pos = x
    for k, width in enumerate(strips):
        cx = pos + width / 2
        if contacts is None or k in contacts:
            out["strips"].append(strip_contact(cell, cx, y, w))
        else:
            out["strips"].append({"cx": cx, "cy": y + w / 2, "m1": None})
        pos += width
        if k < len(gates):
            box(cell, "poly", pos, y - ENDCAP, pos + gates[k], y + w + ENDCAP)
            out["gates"].append(Box(pos, y, pos + gates[k], y + w))
            pos += gates[k]
    return out


def head_y(gate, side, pmos=False, lift=0.0):
    """Centre of a gate contact above ('n') or below ('s') the diffusion."""
    pc = (PC_P if pmos else PC_N) + lift + LICON / 2
    return gate.y2 + pc if side == "n" else gate.y1 - pc


def head(cell, gate, side, pmos=False, lift=0.0):
    """A gate contact up to met1; returns the met1 pad."""
    cy = head_y(gate, side, pmos, lift)
    half = max(gate.w, HEAD_W) / 2
    pad = box(cell, "poly", gate.cx - half, cy - LICON / 2 - 0.08, gate.cx + half, cy + LICON / 2 + 0.08)
    if side == "n":
        box(cell, "poly", gate.x1, gate.y2, gate.x2, pad.y2)
    else:
        box(cell, "poly", gate.x1, pad.y1, gate.x2, gate.y1)
    return poly_contact(cell, gate.cx, cy)[1]


def via1(cell, x, y):
    return via(cell, x, y, "met1", "met2")


def bootstrap(layout):
    """int1_sw_boot, from the bottom: VDD well, nfets, CT well beside the MIM. Pins leave as
    met2 lines at the lower edge."""
    c = layout.create_cell("int1_sw_boot")

    # nfets: XMS, then S|B2|BT|N1|N|N2|BT|B1|VSS|G1|GM|G2|G
    ms = chain(c, 0, -0.58, 1.0, [0.55, 0.55], [0.35], implant=False)
    nb = chain(c, ms["diff"].x2 + 0.3, 0, 0.42, [0.29, 0.29, 0.75, 0.35, 0.29, 0.35, 0.29],
               [1.0, 0.15, 0.15, 0.15, 0.15, 0.15], contacts=[0, 1, 2, 3, 4, 6], implant=False)
    rect(c, "nsdm", ms["diff"].join(nb["diff"]).grow(IMPLANT_ENC))
    s_strip, bt1, n_strip, bt2, vss_strip, _, g_strip = nb["strips"]
    mb2, mn1, mn2, mb1, mg1, mg2 = nb["gates"]
    # The N strip is 0.75 wide so that the lvtn edge keeps 0.415 from XMN2's gate (lvtn.3b).
    box(c, "lvtn", ms["diff"].x1 - LVTN_ENC, ms["diff"].y1 - LVTN_ENC, mn1.x2 + LVTN_ENC, nb["diff"].y2 + LVTN_ENC)

    # G bar and rail
    y_g = head_y(mb2, "n", lift=LIFT)
    box(c, "poly", ms["gates"][0].x1, y_g - 0.165, mn1.x2, y_g + 0.165)
    for g in (ms["gates"][0], mb2, mn1):
        box(c, "poly", g.x1, g.y2, g.x2, y_g)
    for g in (ms["gates"][0], mb2):
        poly_contact(c, g.cx, y_g)
    hwire(c, "met1", ms["gates"][0].cx - 0.145, g_strip["cx"] + 0.115, y_g, 0.29)
    box(c, "met1", g_strip["m1"].x1, g_strip["m1"].y1, g_strip["m1"].x2, y_g)

    # PH, PHB, VDD gates
    ph = head(c, mn2, "s", lift=LIFT)
    y_s = head_y(mn2, "s", lift=LIFT)
    box(c, "poly", mb1.cx - HEAD_W / 2, y_s - 0.165, mg1.cx + HEAD_W / 2, y_s + 0.165)
    for g in (mb1, mg1):
        box(c, "poly", g.x1, y_s, g.x2, g.y1)
    phb = poly_contact(c, vss_strip["cx"], y_s)[1]
    vdd_head = head(c, mg2, "s", lift=LIFT)

    # join S strips
    hwire(c, "met1", ms["strips"][1]["cx"] - 0.115, s_strip["cx"] + 0.115, s_strip["cy"], 0.3)

    # p-tap ring
    ring_b = Box(-RING_IN - TAP_W, min(ms["diff"].y1 - ENDCAP, y_s - 0.165) - 0.3 - TAP_W,
                 nb["diff"].x2 + RING_IN + TAP_W, y_g + 0.165 + 0.3 + TAP_W)
    vss = tap_ring(c, ring_b.x1, ring_b.y1, ring_b.x2, ring_b.y2)
    box(c, "li", vss_strip["cx"] - LICON / 2, vss_strip["li"].y1, vss_strip["cx"] + LICON / 2, vss["n"].cy)

    # VDD well: XMP under XMS, XMNP under XMN2
    x_vdd = ring_b.x2 + 0.3
    ring_a_top = ring_b.y1 - WELL_GAP - 0.18
    y_mp = ring_a_top - TAP_W - 0.4 - 1.0
    mp = chain(c, 0, y_mp, 1.0, [0.55, 0.55], [0.35], pmos=True)
    mnp = chain(c, n_strip["cx"] - 0.375, y_mp + 1.0 - 0.5 - 0.42, 0.42, [0.75, 0.29], [0.15], pmos=True)
    phb_p = head(c, mp["gates"][0], "s", pmos=True)
    ph_p = head(c, mnp["gates"][0], "n", pmos=True)
    ring_a = Box(ring_b.x1, phb_p.y1 - 0.02 - 0.3 - TAP_W, x_vdd + 0.3, ring_a_top)
    vdd = tap_ring(c, ring_a.x1, ring_a.y1, ring_a.x2, ring_a.y2, pmos_well=True)
    y_bot = ring_a.y1 - 0.18
    vwire(c, "met1", mnp["strips"][1]["cx"], vdd["s"].cy, mnp["strips"][1]["m1"].y2, 0.23)

    # pins
    pins = {}
    for name, k in (("D", 0), ("S", 1)):
        x = ms["strips"][k]["cx"]
        via1(c, x, ms["strips"][k]["cy"])
        via1(c, x, mp["strips"][k]["cy"])
        vwire(c, "met2", x, y_bot, ms["strips"][k]["cy"], LINE)
        pins[name] = [x]
    via1(c, phb_p.cx, phb_p.cy)
    vwire(c, "met2", phb_p.cx, y_bot, phb_p.cy, LINE)
    via1(c, phb.cx, phb.cy)
    vwire(c, "met2", phb.cx, y_bot, phb.cy, LINE)
    pins["PHB"] = [phb_p.cx, phb.cx]
    via1(c, ph.cx, ph.cy)
    via1(c, ph_p.cx, ph_p.cy)
    vwire(c, "met2", ph.cx, y_bot, ph.cy, LINE)
    pins["PH"] = [ph.cx]

    # VDD to XMG2 and the CT well
    via1(c, vdd_head.cx, vdd_head.cy)
    via1(c, vdd_head.cx, vdd["n"].cy)
    vwire(c, "met2", vdd_head.cx, vdd["n"].cy, vdd_head.cy, LINE)
    via1(c, x_vdd, vdd["n"].cy)

    # CT well: G|XMT2|CT|XMT1|VDD, n tap on CT
    y_t = ring_b.y2 + WELL_GAP + 0.18 + PC_P + LICON + 0.08
    mt = chain(c, g_strip["cx"] - 0.2, y_t, 0.42, [0.4, 0.35, 0.29], [0.15, 0.15], pmos=True)
    g_t, ct_t, vdd_t = mt["strips"]
    n_head = head(c, mt["gates"][0], "s", pmos=True)
    g_head = head(c, mt["gates"][1], "n", pmos=True)
    ct_box = Box(mt["diff"].x1 - 0.1, n_head.y1 - 0.02, mt["diff"].x2 + 0.1, g_head.y2 + 0.02 + 0.3 + TAP_W)
    ct_tap = tap_ring(c, ct_box.x1, ct_box.y1, ct_box.x2, ct_box.y2, pmos_well=True, sides="n")["n"]
    # G up to XMT1 and XMT2
    via1(c, g_strip["cx"], y_g)
    via1(c, g_t["cx"], g_t["cy"])
    vwire(c, "met2", g_strip["cx"], y_g, g_t["cy"], LINE)
    box(c, "met1", g_t["m1"].x1, g_t["m1"].y1, g_t["m1"].x2, g_head.y2)
    hwire(c, "met1", g_t["m1"].x1, g_head.x2, g_head.cy, 0.29)
    # VDD to XMT1
    box(c, "met1", vdd_t["m1"].x1, vdd_t["m1"].y1, x_vdd, vdd_t["m1"].y2)
    via1(c, x_vdd, vdd_t["cy"])
    vwire(c, "met2", x_vdd, vdd["n"].cy, vdd_t["cy"], LINE)
    # N to XMNP and XMT2
    via1(c, n_strip["cx"], n_strip["cy"])
    via1(c, n_strip["cx"], mnp["strips"][0]["cy"])
    via1(c, n_strip["cx"], n_head.cy)
    vwire(c, "met2", n_strip["cx"], mnp["strips"][0]["cy"], n_head.cy, LINE)
    hwire(c, "met1", n_strip["cx"], n_head.x2, n_head.cy, 0.29)

    # MIM: BT below, CT by met4 from the tap. The stack's met3 must keep 1.2 from the bottom
    # plate (capm.2b_a).
    x_cap = 1.0
    y_land = n_head.cy - 0.2
    cap = mim(c, x_cap, y_land + 0.35, 4, 4, contact_side="s")
    for strip in (bt1, bt2):
        via1(c, strip["cx"], strip["cy"])
        vwire(c, "met2", strip["cx"], strip["cy"], y_land + 0.185, LINE)
        box(c, "met2", strip["cx"] - 0.185, y_land - 0.185, strip["cx"] + 0.185, y_land + 0.185)
        box(c, "via2", strip["cx"] - 0.1, y_land - 0.1, strip["cx"] + 0.1, y_land + 0.1)
    x_stack = cap["capm"].x2 + 0.14 + 1.22 + 0.25
    via1(c, ct_t["cx"], ct_t["cy"])
    vwire(c, "met2", ct_t["cx"], ct_t["cy"], ct_tap.cy, LINE)
    via(c, x_stack, ct_tap.cy, "met1", "met4")
    hwire(c, "met2", ct_t["cx"] - 0.1, x_stack, ct_tap.cy, 0.32)
    hwire(c, "met4", cap["met4"].x2 - 0.3, x_stack, ct_tap.cy, 0.5)

    return c, {"pins": pins, "y_bot": y_bot, "vdd": vdd, "vss": vss, "well": ring_a.grow(0.18), "ring_a": ring_a}


def switches(layout):
    """The P half's nfets (XMRNP, XMZP1/2, XMCP/XMXP), tops at y = 0, gates contacted above."""
    c = layout.create_cell("int1_sw_nsw")
    d1 = chain(c, 0, -2, 2, [0.6, 0.6], [0.35], implant=False)
    d2 = chain(c, d1["diff"].x2 + 0.6, -4, 4, [0.6, 0.3, 0.6], [0.35, 0.35], contacts=[0, 2], implant=False)
    d3 = chain(c, d2["diff"].x2 + 0.6, -6, 6, [0.6, 0.6, 0.6], [0.35, 0.35], implant=False)
    extent = Box(0, -6, d3["diff"].x2, 0)
    rect(c, "nsdm", extent.grow(IMPLANT_ENC))
    rect(c, "lvtn", extent.grow(LVTN_ENC))
    pins = []
    for d, strip_nets, gate_nets in ((d1, ["VREFN", "CSPB"], ["DN"]),
                                     (d2, ["CSPB", None, "VCM"], ["P1", "P1DB"]),
                                     (d3, ["VCM", "CSPT", "XP"], ["P1", "P2"])):
        for net, strip in zip(strip_nets, d["strips"]):
            if net in TRACK_NETS:
                y = -0.2
                via1(c, strip["cx"], y)
                pins.append((net, strip["cx"], y))
        for net, g in zip(gate_nets, d["gates"]):
            pad = head(c, g, "n")
            via1(c, pad.cx, pad.cy)
            pins.append((net, pad.cx, pad.cy))
    marks = {"CSPT": d3["strips"][1]["m1"], "XP": d3["strips"][2]["m1"]}
    top = max(head_y(g, "n") for g in d1["gates"]) + 0.165
    return c, {"pins": pins, "marks": marks, "box": Box(0, -6, d3["diff"].x2, top)}


def draw_int1_sw(layout):
    top = layout.create_cell("int1_sw")
    boot, bi = bootstrap(layout)
    bb = boot.dbbox()
    print(f"int1_sw_boot: {bb.width():.2f} x {bb.height():.2f} um")

    # bootstraps, mirrored about x = 0
    stubs = []
    x_ip = -AXIS_GAP / 2 - bb.right
    origins = [x_ip - bb.width(), x_ip]
    for (inst, s, d, ph, phb), ox in zip(BOOTS, origins):
        place(top, boot, ox, 0)
        place(top, boot, -ox, 0, mirror=True)
        for pin, net in (("S", s), ("D", d), ("PH", ph), ("PHB", phb)):
            for x in bi["pins"][pin]:
                stubs.append((net, ox + x, "top"))
                stubs.append((mirror_net(net), -(ox + x), "top"))
        print(f"placed {inst} at {ox:.3f} and its mirror at {-ox:.3f}")
    # fill the VDD well across the axis
    well = bi["well"]
    box(top, "nwell", origins[1] + well.x2, well.y1, -origins[1] - well.x2, well.y2)
    # Bridge the nsdm of the facing n-tap sides of XBRP and XBIP: they are 0.11 apart (nsdm.1).
    ring_a = bi["ring_a"]
    for sign in (1, -1):
        box(top, "nsdm", sign * (origins[0] + ring_a.x2 - TAP_W), ring_a.y1 - IMPLANT_ENC,
            sign * (origins[1] + ring_a.x1 + TAP_W), ring_a.y2 + IMPLANT_ENC)

    # join supply rings
    left = origins[0] + bb.left
    for ring in (bi["vss"], bi["vdd"]):
        y = ring["w"].cy
        for sign in (1, -1):
            hwire(top, "met1", sign * (origins[0] + ring["e"].cx), sign * (origins[1] + ring["w"].cx), y, 0.6)
        hwire(top, "met1", origins[1] + ring["e"].cx, -(origins[1] + ring["e"].cx), y, 0.6)
    label(top, "met1", "VDD", 0, bi["vdd"]["w"].cy)

    # plain switches
    sw, si = switches(layout)
    y_track0 = bi["y_bot"] - 0.5
    y_tracks = [y_track0 - k * TRACK_PITCH for k in range(len(TRACKS) + 1)]
    y_sw = y_tracks[-1] - 0.5 - TAP_W - 0.3 - (si["box"].y2)
    x_sw = -SWITCH_GAP / 2 - si["box"].x2
    place(top, sw, x_sw, y_sw)
    place(top, sw, -x_sw, y_sw, mirror=True)
    for net, x, y in si["pins"]:
        stubs.append((net, x_sw + x, y_sw + y))
        stubs.append((mirror_net(net), -(x_sw + x), y_sw + y))
    for net, pad in si["marks"].items():
        for sign, name in ((1, net), (-1, mirror_net(net))):
            x = sign * (x_sw + pad.cx)
            box(top, "met1", x - 0.115, y_sw + pad.y2 - 1.0, x + 0.115, y_sw + pad.y2)
            label(top, "met1", name, x, y_sw + pad.y2 - 0.5)
    ring = Box(x_sw - RING_IN - TAP_W, y_sw - 6 - RING_IN - TAP_W, -(x_sw - RING_IN - TAP_W), y_tracks[-1] - 0.5)
    vss = tap_ring(top, ring.x1, ring.y1, ring.x2, ring.y2)
    # tie VSS down the axis
    via1(top, 0, bi["vss"]["w"].cy)
    via1(top, 0, vss["n"].cy)
    vwire(top, "met2", 0, vss["n"].cy, bi["vss"]["w"].cy, 0.4)
    label(top, "met1", "VSS", 0, vss["s"].cy)

    # channel
    check_stubs(stubs, y_tracks, bi["y_bot"])
    for row, nets in enumerate(TRACKS):
        y = y_tracks[row]
        for net in nets:
            xs = [x for n, x, _ in stubs if n == net]
            assert xs, net
            x1, x2 = min(xs) - 0.3, max(xs) + 0.3
            hwire(top, "met3", x1, x2, y, TRACK)
            label(top, "met3", net, x1 + 0.2 if x1 < 0 else x2 - 0.2, y)
            for n, x, y_from in stubs:
                if n != net:
                    continue
                y_start = bi["y_bot"] if y_from == "top" else y_from
                vwire(top, "met2", x, min(y, y_start) - 0.185, max(y, y_start) + (0.185 if y > y_start else 0), STUB)
                box(top, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    print(f"channel: {len(TRACKS)} tracks, {len(stubs)} stubs")

    # Give the unused ports a labelled pad: signoff wants every port on a drawn shape.
    for k, net in enumerate(UNUSED):
        y = y_tracks[len(TRACKS) - 4 + k]
        hwire(top, "met3", left + 0.5, left + 1.3, y, TRACK)
        label(top, "met3", net, left + 0.9, y)
    return top


def check_stubs(stubs, y_tracks, y_bot):
    """Stop on stubs of two nets that would touch."""
    spans = []
    for net, x, y_from in stubs:
        y = y_tracks[[k for k, nets in enumerate(TRACKS) if net in nets][0]]
        y_start = y_bot if y_from == "top" else y_from
        spans.append((net, x, min(y, y_start) - 0.185, max(y, y_start) + 0.185))
    for i, (n1, x1, a1, b1) in enumerate(spans):
        for n2, x2, a2, b2 in spans[i + 1:]:
            if n1 != n2 and abs(x1 - x2) < STUB + 0.14 and a1 < b2 + 0.14 and a2 < b1 + 0.14:
                raise ValueError(f"stubs {n1} at {x1:.3f} and {n2} at {x2:.3f} collide")


# ----------------------------------------------------------------------------------------------
# int1_cap
# ----------------------------------------------------------------------------------------------
# Unit and array pitch (um)
UNIT = 10.0
GAP_X = 2.2
GAP_Y = 2.0
PITCH_X = UNIT + GAP_X
PITCH_Y = UNIT + GAP_Y
PLATE = 0.14
TOP_INSET = 0.1
CUT = 0.2
CUT_PITCH = 0.4
VIA3_MARGIN = 0.3

# The bottom plate carries a 0.5 um met3 tab under each unit for its vias. Cuts sit 0.2 um from
# capm because Magic grows via2 by 0.04 um before its 0.1 um capm.8 check.
TAB = 0.5
TAB_CUT_Y = -0.3

# Tracks and buses
TRACK_W = 0.6
TRACK_X = (0.6, 1.6)
STUB_H = 1.0
RAIL_W = 1.0
RAIL_X = (1.25, 3.75, 6.25, 8.75)
CAP_BUS_W = 1.0
CAP_BUS_PITCH = 1.6
BUS_CLEAR = 2.0
JOG = 0.5
BRIDGE_GAP = 1.5

# Placement, top row first, columns -5 to 5: Cs1 (SP, SN) and Ci1 (IP, IN), P and N mirrored
# about the centre column, every group centred on the middle unit; "--" is a dummy.
PLAN = [
    "-- -- -- -- -- -- -- -- -- -- --",
    "-- IN -- IP IN -- IP IN -- IP --",
    "-- IN IP SN IN -- IP SP IN IP --",
    "-- IN IP IP SP -- SN IN IN IP --",
    "-- SP IP -- IN -- IP -- IN SN --",
    "-- IN IP IP SP -- SN IN IN IP --",
    "-- SN IP IP IN -- IP IN IN SP --",
    "-- IN -- IP IN -- IP IN -- IP --",
    "-- -- -- -- -- -- -- -- -- -- --",
]
NETS = {
    "SP": ("CSPT", "CSPB"),
    "SN": ("CSNT", "CSNB"),
    "IP": ("XP", "Y1P"),
    "IN": ("XN", "Y1N"),
    "--": ("VSS", "VSS"),
}
GROUP_MIRROR = {"SP": "SN", "SN": "SP", "IP": "IN", "IN": "IP", "--": "--"}

# Top plates, left half: the channel side and track each column's group takes. Column -4 has
# three groups, so its outer channel holds two tracks: CSPT ends above the CSNT stub.
TOP_ROUTE = {
    (-1, "SP"): ("L", 1),
    (-1, "IN"): ("R", 0),
    (-2, "SN"): ("R", 0),
    (-2, "IP"): ("L", 0),
    (-3, "IP"): ("R", 0),
    (-4, "IN"): ("R", 0),
    (-4, "SP"): ("L", 1),
    (-4, "SN"): ("L", 0),
}

# Bottom plates, left half: the met2 rail under each column
BOTTOM_RAIL = {"--": 0, "SN": 1, "SP": 2, "IP": 3, "IN": 3}

# Buses above (top plates) and below (bottom plates) the array: nets on the left half, then on
# the right half. P and N swap levels at the centre so that both see the same wiring.
TOP_BUSES = [(("XP", "XN"), ("XN", "XP")), (("CSPT", "CSNT"), ("CSNT", "CSPT"))]
BOTTOM_BUSES = [(("Y1P", "Y1N"), ("Y1N", "Y1P")), (("CSPB", "CSNB"), ("CSNB", "CSPB"))]


def cuts(cell, cut, x, y, nx, ny):
    """nx by ny cuts at the array's cut pitch, centred on (x, y)."""
    w, h = (nx - 1) * CUT_PITCH + CUT, (ny - 1) * CUT_PITCH + CUT
    return cut_row(cell, cut, x - w / 2, y - h / 2, x + w / 2, y + h / 2, CUT, CUT_PITCH - CUT)


def mim_unit(layout):
    cell = layout.create_cell("int1_cap_unit")
    box(cell, "capm", 0, 0, UNIT, UNIT)
    box(cell, "met3", -PLATE, -TAB, UNIT + PLATE, UNIT + PLATE)
    box(cell, "met4", TOP_INSET, TOP_INSET, UNIT - TOP_INSET, UNIT - TOP_INSET)
    n = int(round((UNIT - 2 * VIA3_MARGIN - CUT) / CUT_PITCH)) + 1
    cuts(cell, "via3", UNIT / 2, UNIT / 2, n, n)
    return cell


def bus_pair(cell, layer, bridge, cut, y_a, y_b, net_a, net_b, x_left, x_right):
    w = CAP_BUS_W / 2

    # Run net_a straight through with a jog at the centre
    box(cell, layer, x_left, y_a - w, JOG, y_a + w)
    box(cell, layer, -JOG, min(y_a, y_b) - w, JOG, max(y_a, y_b) + w)
    box(cell, layer, -JOG, y_b - w, x_right, y_b + w)

    # Cross net_b over or under it on the bridge metal
    box(cell, layer, x_left, y_b - w, -BRIDGE_GAP, y_b + w)
    box(cell, layer, BRIDGE_GAP, y_a - w, x_right, y_a + w)
    box(cell, bridge, -BRIDGE_GAP - 0.9, min(y_a, y_b) - w, BRIDGE_GAP + 0.9, max(y_a, y_b) + w)
    cuts(cell, cut, -BRIDGE_GAP - 0.45, y_b, 2, 2)
    cuts(cell, cut, BRIDGE_GAP + 0.45, y_a, 2, 2)

    label(cell, layer, net_a, x_left + 1.0, y_a)
    label(cell, layer, net_b, x_right - 1.0, y_a)


def draw_int1_cap(layout):
    top = layout.create_cell("int1_cap")
    unit = mim_unit(layout)
    rows = len(PLAN) // 2
    cols = len(PLAN[0].split()) // 2

    # Mirror the left-half top routes
    top_route = dict(TOP_ROUTE)
    for (col, group), (side, slot) in TOP_ROUTE.items():
        top_route[-col, GROUP_MIRROR[group]] = ("R" if side == "L" else "L", 1 - slot)

    def origin(col, row):
        return col * PITCH_X - UNIT / 2, row * PITCH_Y - UNIT / 2

    def rail_x(col, group):
        if col == 0:
            return UNIT / 2
        if col < 0:
            return RAIL_X[BOTTOM_RAIL[group]]
        return UNIT - RAIL_X[BOTTOM_RAIL[GROUP_MIRROR[group]]]

    # Place units, tabs, stubs
    rails = {}
    tracks = {}
    counts = {}
    for i, line in enumerate(PLAN):
        row = rows - i
        for j, group in enumerate(line.split()):
            col = j - cols
            x0, y0 = origin(col, row)
            place(top, unit, x0, y0)
            top_net, bottom_net = NETS[group]
            counts[group] = counts.get(group, 0) + 1

            # Drop the bottom plate to its met2 rail
            xr = x0 + rail_x(col, group)
            cuts(top, "via2", xr, y0 + TAB_CUT_Y, 2, 1)
            rail = rails.setdefault((col, xr), [bottom_net, y0])
            assert rail[0] == bottom_net, (col, row, group)
            rail[1] = max(rail[1], y0)

            # Tie a dummy's top plate to its own bottom plate
            if group == "--":
                for xd in (UNIT / 4, 3 * UNIT / 4):
                    cuts(top, "via3", x0 + xd, y0 + TAB_CUT_Y, 1, 1)
                    box(top, "met4", x0 + xd - 0.2, y0 - TAB, x0 + xd + 0.2, y0 + 2 * TOP_INSET)
                continue

            # Run the top plate to its met4 track
            side, slot = top_route[col, group]
            channel = col - 1 if side == "L" else col
            xc = channel * PITCH_X + UNIT / 2 + TRACK_X[slot]
            ys = y0 + UNIT / 2
            if side == "L":
                box(top, "met4", xc - TRACK_W / 2, ys - STUB_H / 2, x0 + 2 * TOP_INSET, ys + STUB_H / 2)
            else:
                box(top, "met4", x0 + UNIT - 2 * TOP_INSET, ys - STUB_H / 2, xc + TRACK_W / 2, ys + STUB_H / 2)
            track = tracks.setdefault(xc, [top_net, ys])
            assert track[0] == top_net, (col, row, group)
            track[1] = min(track[1], ys)
    print("int1_cap: " + ", ".join(f"{NETS[g][0]} {n}" for g, n in sorted(counts.items())))

    # Bus levels
    x_left = -cols * PITCH_X - UNIT / 2 - PLATE
    x_right = -x_left
    y_top = rows * PITCH_Y + UNIT / 2 + BUS_CLEAR + CAP_BUS_W / 2
    y_bottom = -rows * PITCH_Y - UNIT / 2 - BUS_CLEAR - CAP_BUS_W / 2
    top_level = {}
    for k, (left, right) in enumerate(TOP_BUSES):
        for half, nets in ((-1, left), (1, right)):
            for m, net in enumerate(nets):
                top_level[net, half] = y_top + (2 * k + m) * CAP_BUS_PITCH
    bottom_level = {("VSS", -1): y_bottom, ("VSS", 1): y_bottom}
    for k, (left, right) in enumerate(BOTTOM_BUSES):
        for half, nets in ((-1, left), (1, right)):
            for m, net in enumerate(nets):
                bottom_level[net, half] = y_bottom - (2 * k + m + 1) * CAP_BUS_PITCH

    # Draw met4 tracks up to their buses
    for xc, (net, ys) in sorted(tracks.items()):
        yb = top_level[net, -1 if xc < 0 else 1]
        box(top, "met4", xc - TRACK_W / 2, ys - STUB_H / 2, xc + TRACK_W / 2, yb + CAP_BUS_W / 2)
        cuts(top, "via3", xc, yb, 1, 2)

    # Draw met2 rails down to their buses
    for (col, xr), (net, y0) in sorted(rails.items()):
        yb = bottom_level[net, -1 if xr < 0 else 1]
        box(top, "met2", xr - RAIL_W / 2, y0, xr + RAIL_W / 2, yb - CAP_BUS_W / 2)
        cuts(top, "via2", xr, yb, 2, 2)

    # Draw buses
    for k, (left, right) in enumerate(TOP_BUSES):
        y_a = y_top + 2 * k * CAP_BUS_PITCH
        bus_pair(top, "met3", "met4", "via3", y_a, y_a + CAP_BUS_PITCH, left[0], left[1], x_left, x_right)
    box(top, "met3", x_left, y_bottom - CAP_BUS_W / 2, x_right, y_bottom + CAP_BUS_W / 2)
    label(top, "met3", "VSS", x_left + 1.0, y_bottom)
    for k, (left, right) in enumerate(BOTTOM_BUSES):
        y_a = y_bottom - (2 * k + 1) * CAP_BUS_PITCH
        bus_pair(top, "met3", "met2", "via2", y_a, y_a - CAP_BUS_PITCH, left[0], left[1], x_left, x_right)
    print(f"int1_cap: {len(tracks)} met4 tracks, {len(rails)} met2 rails")
    return top


# ----------------------------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------------------------
DRAW = {"ota1": draw_ota1, "int1_sw": draw_int1_sw, "int1_cap": draw_int1_cap}


def main(names):
    os.makedirs(OUT, exist_ok=True)
    for name in names:
        layout = db.Layout()
        layout.dbu = 0.001
        top = DRAW[name](layout)
        path = os.path.join(OUT, f"{name}.gds")
        layout.write(path)
        extent = top.dbbox()
        print(f"wrote {path}: {top.name}, {extent.width():.2f} x {extent.height():.2f} um")


if __name__ == "__main__":
    main(sys.argv[1:] or list(DRAW))
