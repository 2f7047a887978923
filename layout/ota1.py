# ota1 layout
import sys

from primitives import (IMPLANT_ENC, LICON, LVTN_ENC, PC_P, SD, Box, box, hwire, label, mim, mosfet,
                        new_layout, read_cell, rect, save, tap_ring, unit_row, via, vwire)

# Placement tables. A pair letter is two fingers with their drain between them, so the sources
# are every other strip; a dummy finger at each end shares the pair's diffusion.
# INP (A) and INN (B): a half turn with A and B exchanged maps the pattern onto itself
PAIR_PATTERN = "ABBABAAB"
PSRC_PATTERN = "ABBA" * 5          # pfet sources, FN (A) and FP (B)
SINK_PATTERN = "ABBAABBAAB"        # sinks and, above each, the nfet cascode of the same side
SWITCH_CHAINS = (("OUTP", "RB1", "VCM", "RB2", "OUTN"), ("CTRLF", "RT1", "VBN", "RT2", "CTRLF"))

# Pitches (um)
BUS_W = 0.4
BUS_PITCH = 0.7
STUB_W = 0.3
GAP = 0.55                         # row edge to its first bus


def stub(cell, x, y1, y2, w=STUB_W):
    return vwire(cell, "met1", x, min(y1, y2), max(y1, y2), w)


def drop(cell, pad, y, via_to=True):
    """From a met1 pad, a stub to height y and a via1 there."""
    stub(cell, pad.cx, pad.cy, y)
    if via_to:
        via(cell, pad.cx, y, "met1", "met2")


def devices_by_gate(devices):
    groups = {}
    for d in devices:
        if d.model.startswith("sky130_fd_pr__cap"):
            continue
        groups.setdefault(d.nets[1], []).append(d)
    return groups


def one_size(group, what):
    sizes = {(d.w, d.l) for d in group}
    assert len(sizes) == 1, f"ota1: {what} of one size, found {sizes}"
    return sizes.pop()


def side_count(group, net):
    return sum(d.nets[0] == net for d in group)


def read_sizes():
    """Unit sizes and counts from cells/ota1.spice, checked against the placement tables."""
    _, devices = read_cell("ota1")
    gates = devices_by_gate(devices)
    sizes = {}
    rows = (("VBN", "tail"), ("VBP", "psrc"), ("VBPC", "pcas"), ("VBNC", "ncas"), ("CTRLG", "sink"))
    for gate, what in rows:
        group = gates[gate]
        sizes[what] = one_size(group, what) + (len(group),)
    fn_src = side_count(gates["VBP"], "FN")
    assert fn_src == PSRC_PATTERN.count("A") and len(gates["VBP"]) == len(PSRC_PATTERN), "ota1: pfet sources"
    sink_a = SINK_PATTERN.count("A")
    assert side_count(gates["CTRLG"], "SN") == sink_a == side_count(gates["VBNC"], "OUTN"), "ota1: sinks"
    assert len(gates["CTRLG"]) == len(SINK_PATTERN) == len(gates["VBNC"]), "ota1: sinks"
    assert 2 * len(gates["VBPC"]) == len(gates["VBP"]), "ota1: a pfet cascode under every other source"

    # Input pair, split into equal fingers
    inp, inn = gates["INP"], gates["INN"]
    assert len(inp) == len(inn) == 1, "ota1: one pair device a side"
    w, l = one_size(inp + inn, "pair")
    per_side = 2 * PAIR_PATTERN.count("A")
    assert PAIR_PATTERN.count("A") == PAIR_PATTERN.count("B")
    sizes["pair"] = (w / per_side, l, 2 * per_side)

    # Switches in two chains of four, and the CMFB capacitors
    switches = [d for g in ("P1", "P1B", "P2", "P2B") for d in gates[g]]
    sizes["switch"] = one_size(switches, "switches")
    for chain in SWITCH_CHAINS:
        for a, b in zip(chain, chain[1:]):
            found = {d.nets[1] for d in switches if {d.nets[0], d.nets[2]} == {a, b}}
            assert len(found) == 2, f"ota1: no switch pair between {a} and {b} in the schematic"
    caps = {d.name: d for d in devices if d.model.startswith("sky130_fd_pr__cap")}
    sizes["caps"] = {name: (d.w, d.nets) for name, d in caps.items()}
    return sizes


def draw():
    sizes = read_sizes()
    layout = new_layout()
    c = layout.create_cell("ota1")
    ring = {}
    print("ota1: " + ", ".join(f"{k} {v[2]} x {v[0]:g}/{v[1]:g}" for k, v in sizes.items() if len(v) == 3))

    # ---- NMOS block in a p-tap ring on VSS ----
    # Left column: the tail row, the input pair above it. Right column: the sinks, the nfet cascodes
    # above them. A tap strip between the columns.
    w_tail, l_tail, n_tail = sizes["tail"]
    w_pair, l_pair, n_pair = sizes["pair"]
    w_sink, l_sink, n_sink = sizes["sink"]
    w_nc, l_nc, n_nc = sizes["ncas"]
    y_row = 0.84
    tail = unit_row(c, 2.0, y_row, n_tail, w_tail, l_tail, lvt=True)
    y_tailbus = y_row + 2 * SD + max(l_tail, l_sink) + GAP
    y_fp = y_tailbus + BUS_PITCH
    y_inn = y_fp + BUS_PITCH
    y_pair = y_inn + PC_P + LICON / 2
    y_inp = y_pair + w_pair + PC_P + LICON / 2
    y_fn = y_inp + BUS_PITCH
    y_tailnorth = y_fn + BUS_PITCH

    # pair row: dummy, the letters, dummy; A heads north, B south, and each dummy's head on the
    # side that its neighbour leaves free
    heads = ["s"] + ["n" if p == "A" else "s" for p in PAIR_PATTERN for _ in range(2)] + ["n"]
    x_pair = 1.34
    pair = mosfet(c, x_pair, y_pair, w_pair, l_pair, n_pair + 2, lvt=True, heads=heads, implant=False)
    pair_box = pair["diff"]
    rect(c, "nsdm", pair_box.grow(IMPLANT_ENC))
    rect(c, "lvtn", Box(pair_box.x1, pair_box.y1 - 0.5, pair_box.x2, pair_box.y2 + 0.5).grow(LVTN_ENC))

    x_trunk_fp = pair_box.x2 + 0.75
    x_mid = pair_box.x2 + 1.5
    x_sink = x_mid + 0.34 + 1.0 + 0.5
    sink = unit_row(c, x_sink, y_row, n_sink, w_sink, l_sink, lvt=True, gap=0.9)
    y_casc = y_row + 2 * SD + l_sink + GAP + BUS_PITCH + GAP
    ncas = unit_row(c, x_sink - 0.15, y_casc, n_nc, w_nc, l_nc, lvt=True, gap=0.6)
    x_n2 = sink["box"].x2 + 0.5 + 1.0
    y_n2 = max(y_tailnorth, ncas["box"].y2 + GAP + BUS_PITCH) + GAP
    ring["n"] = tap_ring(c, 0, 0, x_n2 + 0.34, y_n2 + 0.34)
    tap_ring(c, x_mid, 0, x_mid + 0.34, y_n2 + 0.34, sides="w")
    vss_s = ring["n"]["s"]

    # tail: sources and dummies to the ring, drains to the TAIL bus
    for u in tail["units"]:
        drop(c, u["strips"][0]["m1"], vss_s.cy, via_to=False)
        drop(c, u["strips"][1]["m1"], y_tailbus, via_to=False)
    for t in tail["ties"]:
        stub(c, t.cx, t.y1, vss_s.cy, t.w)

    # sinks and cascodes: sink drains to the cascode sources above them and the SN / SP bus,
    # cascode drains to OUTN / OUTP
    for t in sink["ties"]:
        stub(c, t.cx, t.y1, vss_s.cy, t.w)
    for t, u in zip(ncas["ties"], sink["ties"]):
        stub(c, t.cx, t.y2, u.y2, u.w)
    y_sn, y_sp = sink["box"].y2 + GAP, sink["box"].y2 + GAP + BUS_PITCH
    y_on, y_op = ncas["box"].y2 + GAP, ncas["box"].y2 + GAP + BUS_PITCH
    for side, s_unit, c_unit in zip(SINK_PATTERN, sink["units"], ncas["units"]):
        drop(c, s_unit["strips"][0]["m1"], vss_s.cy, via_to=False)
        low, high = s_unit["strips"][1]["m1"], c_unit["strips"][0]["m1"]
        stub(c, low.cx, low.cy, high.cy)
        via(c, low.cx, y_sn if side == "A" else y_sp, "met1", "met2")
        drop(c, c_unit["strips"][1]["m1"], y_on if side == "A" else y_op)
    for y in (y_sn, y_sp):
        hwire(c, "met2", sink["box"].x1 - 0.2, sink["box"].x2 + 0.2, y, BUS_W)

    # pair: every source strip (and each dummy's outer strip) to both TAIL buses, A drains north
    # to FN, B drains south to FP, so that an A letter is a B letter mirrored about the row's axis
    strips = [s["m1"] for s in pair["strips"]]
    for j, pad in enumerate(strips):
        if j % 2 == 1 or j in (0, len(strips) - 1):
            stub(c, pad.cx, y_tailbus, y_tailnorth)
        elif PAIR_PATTERN[(j - 2) // 2] == "A":
            drop(c, pad, y_fn)
        else:
            drop(c, pad, y_fp)
    hwire(c, "met1", tail["box"].x1 - 0.2, strips[-1].x2, y_tailbus, BUS_W)
    hwire(c, "met1", strips[0].x1, strips[-1].x2, y_tailnorth, BUS_W)
    a_heads = [h for h, s in zip(pair["heads"][1:-1], heads[1:-1]) if s == "n"]
    b_heads = [h for h, s in zip(pair["heads"][1:-1], heads[1:-1]) if s == "s"]
    for h in a_heads + b_heads:
        via(c, h.cx, h.cy, "li", "met2")

    # Run both straps over the whole row and both drain buses to the FP trunk, north and south alike
    x_strap = max(a_heads[-1].cx, b_heads[-1].cx) + 0.16
    hwire(c, "met2", 0, x_strap, y_inp, BUS_W)
    hwire(c, "met2", 0, x_strap, y_inn, BUS_W)
    hwire(c, "met2", strips[2].x1, x_trunk_fp + 0.25, y_fp, BUS_W)
    hwire(c, "met2", strips[2].x1, x_trunk_fp + 0.25, y_fn, BUS_W)
    label(c, "met2", "INN", 0.2, y_inn)
    label(c, "met2", "INP", 0.2, y_inp)

    # Tie each dummy's gate to its outer strip. Its inner strip is a TAIL source, so the dummy is
    # shorted on TAIL; a dummy from TAIL to VSS would be a device that LVS does not drop.
    for head, pad in ((pair["heads"][0], strips[0]), (pair["heads"][-1], strips[-1])):
        pads = via(c, head.cx, head.cy, "li", "met1")
        x1, x2 = sorted((pad.cx, head.cx))
        box(c, "met1", x1 - 0.15, pads["met1"].y1, x2 + 0.15, pads["met1"].y2)

    # gates of the rows: VBN (tail) and CTRLG (sinks) out to the west on met2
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
    # VBNC leaves east: to the west it would cross the pair beside the INN strap
    g = ncas["gate"]
    via(c, g.x2 - 0.16, g.cy, "met1", "met2")
    hwire(c, "met2", g.x2 - 0.32, ring["n"]["e"].x2, g.cy, 0.32)
    label(c, "met2", "VBNC", ring["n"]["e"].cx, g.cy)
    for y in (y_on, y_op):
        hwire(c, "met2", ncas["box"].x1 - 0.2, ring["n"]["e"].x2, y, BUS_W)
    label(c, "met1", "VSS", vss_s.cx, vss_s.cy)

    # ---- PMOS block in an n-tap ring on VDD ----
    # Bottom to top: OUTN / OUTP buses, the pfet cascodes (one under every other source), FN / FP
    # buses, the pfet sources, VDD on the ring's north side.
    w_pc, l_pc, n_pc = sizes["pcas"]
    w_ps, l_ps, n_ps = sizes["psrc"]
    y_p0 = y_n2 + 0.34 + 1.5
    y_pon, y_pop = y_p0 + 0.34 + GAP, y_p0 + 0.34 + GAP + BUS_PITCH
    x_pc = 1.5
    gap_ps = 0.7
    pcas = unit_row(c, x_pc, y_pop + GAP, n_pc, w_pc, l_pc, pmos=True, gap=2 * (w_ps + gap_ps) - w_pc)
    y_pfp, y_pfn = pcas["box"].y2 + GAP, pcas["box"].y2 + GAP + BUS_PITCH
    psrc = unit_row(c, x_pc + 1.5, y_pfn + GAP, n_ps, w_ps, l_ps, pmos=True, gap=gap_ps)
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

    # Join each even source to the cascode under it and its FN / FP bus with one stub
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

    # ---- trunks between the blocks on met3 ----
    def trunk(x, y1, y2, w=0.5):
        via(c, x, y1, "met2", "met3")
        via(c, x, y2, "met2", "met3")
        return vwire(c, "met3", x, min(y1, y2) - 0.25, max(y1, y2) + 0.25, w)

    # FP leaves the pair at its east end, clear of both gate straps
    trunk(strips[8].cx + 0.645, y_fn, y_pfn)
    trunk(x_trunk_fp, y_fp, y_pfp)
    x_out = ncas["units"][0]["diff"].cx + 0.7
    trunk(x_out, y_on, y_pon)
    trunk(x_out + 1.4, y_op, y_pop)

    # ---- CMFB switches ----
    # Two 4-finger devices a type share diffusion along their chains, the nfets in a p-tap ring
    # and the pfets above in an n-tap ring; each nfet strip is joined to the pfet strip above it
    # by a met3 line (a transmission gate).
    w_sw, l_sw = sizes["switch"]
    x_f0 = ring["n"]["e"].x2 + 2.0
    x_sw = x_f0 + 0.34 + 0.8
    sw_len = 4 * l_sw + 5 * SD
    y_d = y_on - 3.15
    y_pd = y_d + 6.68
    n_heads, p_heads = ["s", "n", "n", "s"], ["n", "s", "s", "n"]
    x_devs = [x_sw + k * (sw_len + 1.0) for k in range(2)]
    nsw = [mosfet(c, x, y_d, w_sw, l_sw, 4, lvt=True, heads=n_heads) for x in x_devs]
    psw = [mosfet(c, x, y_pd, w_sw, l_sw, 4, pmos=True, heads=p_heads) for x in x_devs]
    x_strap = nsw[1]["diff"].x2 + 0.6
    x_f1 = x_strap + 0.5 + 0.34
    ring["ns"] = tap_ring(c, x_f0, y_d - 1.34, x_f1, y_d + 2.94)
    ring["ps"] = tap_ring(c, x_f0, y_d + 4.44, x_f1, y_pd + 1.76, pmos_well=True)

    # Strap the heads on li and take them east on met2
    for devs, side, name in ((nsw, "n", "P1"), (nsw, "s", "P2"), (psw, "s", "P1B"), (psw, "n", "P2B")):
        hs = [h for d in devs for h in d["heads"] if h is not None and (h.cy > d["diff"].cy) == (side == "n")]
        y = hs[0].cy
        box(c, "li", hs[0].x1, hs[0].y1, x_strap + 0.165, hs[0].y2)
        via(c, x_strap, y, "li", "met2")
        hwire(c, "met2", x_strap - 0.16, x_f1 + 0.6, y, 0.32)
        label(c, "met2", name, x_f1 + 0.45, y)

    # Run stubs to staggered via stacks, met3 lines between the nfet and pfet strips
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
    col = {}
    for k, nets in enumerate(SWITCH_CHAINS):
        for j, net in enumerate(nets):
            col.setdefault(net, (k, j))

    def tap(key, y, x_to):
        """From strip line key, a via2 at height y and a met2 tap to x_to."""
        lines[key][1:] = [min(lines[key][1], y), max(lines[key][2], y)]
        x = lines[key][0]
        via(c, x, y, "met2", "met3")
        return hwire(c, "met2", min(x, x_to) - 0.185, max(x, x_to) + 0.185, y, 0.37)

    # outputs and VBN in from the west on met2
    tap(col["OUTN"], y_on, ring["n"]["e"].x1)
    tap(col["OUTP"], y_op, ring["n"]["e"].x1)
    tap(col["VBN"], y_vbn_east, ring["n"]["e"].x1)

    # ---- CMFB capacitors ----
    # A column east of the switches: the refresh and sense caps of side 1 above the switch rows,
    # of side 2 below. Bottom plates by via2 in a wider west margin of the met3, top plates by
    # met4 out to a via stack 1.45 um clear of the capm (capm.11).
    caps_found = sizes["caps"]
    x_cap = x_f1 + 3.0
    y_sw_top, y_sw_bottom = ring["ps"]["n"].y2, ring["ns"]["s"].y1
    s1, r1 = caps_found["XCS1"][0], caps_found["XCR1"][0]
    s2, r2 = caps_found["XCS2"][0], caps_found["XCR2"][0]
    caps = {}
    for name, size, y1 in (("XCS1", s1, y_sw_top), ("XCR1", r1, y_sw_top + s1 + 2.0),
                           ("XCS2", s2, y_sw_bottom - s2), ("XCR2", r2, y_sw_bottom - s2 - 2.0 - r2)):
        caps[name] = mim(c, x_cap, y1, size, size, contact_side="w")
    x_bot, x_top = caps["XCS1"]["landing"].x1, x_cap - 1.7

    def bottom(cap):
        y = caps[cap]["capm"].y1 + 1.0
        tap(col[caps_found[cap][1][1]], y, x_bot)
        box(c, "via2", x_bot - 0.1, y - 0.1, x_bot + 0.1, y + 0.1)

    def top_plate(cap, key=None):
        y = caps[cap]["capm"].y2 - 1.0
        tap(key or col[caps_found[cap][1][0]], y, x_top)
        via(c, x_top, y, "met2", "met4")
        box(c, "met4", x_top - 0.25, y - 0.25, x_cap + 0.5, y + 0.25)
        return y

    bottom("XCR1")
    top_plate("XCR1")
    bottom("XCS1")
    y_ctrlf = top_plate("XCS1")
    tap((1, 4), y_ctrlf, lines[col["CTRLF"]][0])
    bottom("XCS2")
    bottom("XCR2")
    top_plate("XCR2")

    # Join the sense caps' top plates (CTRLF) on met4 along their east edges
    box(c, "met4", x_cap + s1 - 0.8, caps["XCS2"]["met4"].y1, x_cap + s1 - 0.05, caps["XCS1"]["met4"].y2)
    for key, (x, y1, y2) in lines.items():
        vwire(c, "met3", x, y1, y2, 0.34)
    label(c, "met3", "VCM", lines[col["VCM"]][0], lines[col["VCM"]][2])
    label(c, "met2", "CTRLF", lines[col["CTRLF"]][0], y_ctrlf)
    label(c, "met2", "OUTN", ring["n"]["e"].x1, y_on)
    label(c, "met2", "OUTP", ring["n"]["e"].x1, y_op)

    # Join the switch rings to the amplifier's
    hwire(c, "met1", ring["n"]["e"].cx, ring["ns"]["w"].cx, y_d - 0.5, 0.6)
    vwire(c, "met1", ring["ps"]["w"].cx, ring["ps"]["n"].cy, y_p0 + 1.0 + 0.3, 0.6)
    hwire(c, "met1", ring["p"]["e"].cx, ring["ps"]["w"].cx + 0.3, y_p0 + 1.0, 0.6)
    return layout, c


if __name__ == "__main__":
    layout, top = draw()
    save(layout, top, sys.argv)
