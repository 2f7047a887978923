# int1_sw layout
import klayout.db as db

from part_ota1 import (Box, box, rect, hwire, vwire, via, label, tap_ring, mim, poly_contact,
                       ENDCAP, IMPLANT_ENC, LICON, LICON_PITCH, LI_ENC, LVTN_ENC, MCON, MCON_PITCH)

# rules and pitches (um)
PC_N = 0.19             # poly licon to n diffusion
PC_P = 0.235            # poly licon to p diffusion
HEAD_W = 0.27           # poly pad of a short gate's contact
LIFT = 0.05             # extra head offset in the bootstrap, for li and met1 spacing
RING_IN = 0.45          # diffusion to tap ring
TAP_W = 0.34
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


def place(top, cell, x, y, mirror=False):
    trans = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, int(round(x * 1000)), int(round(y * 1000)))
    top.insert(db.CellInstArray(cell.cell_index(), trans))


def draw(layout):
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
