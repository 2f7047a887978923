# int1_sw layout
import sys

from primitives import (LICON, PC_N, PC_P, SD, Box, box, label, mosfet, new_layout, poly_contact, read_cell,
                        place, save, tap_ring, via, mim)

# Placement, outer edge first; the P half is drawn left of the axis and mirrored onto the N half.
# Slots ("net", width) carry a tap's or a riser's stub through the row.
ROW_P = [                                     # pfets, terminals down to channel A
    ("xbip_w", [("xbip_w", 0.6), "XBIP_MW1", "XBIP_MW2", "XBIP_MT1", "XBIP_MT2", ("xbip_bt", 0.5)]),
    ("VDD", [("xbip_ct", 0.5), ("VDD", 0.6), "XBIP_MP", "XBIP_MBP", "XBIP_MNP", "XMRPP"]),
]
ROW_N = ["XBIP_MS", "XBIP_MG2", "XBIP_MG1", "XBIP_MB1", "XBIP_MN2", "XBIP_MBN", ("P1DB", 0.8), ("CSPB", 0.8)]
ROW_T = ["XMRNP", "XMZP1+XMZP2", "XMCP+XMXP"]  # series pairs share a diffusion; terminals up to channel B

# Channel tracks from the top; nets on one line lie side by side
TRACKS_A = [["xbip_ct"], ["VREFP"], ["xbip_w"], ["DPB"], ["xbip_g"], ["xbip_n"], ["P1DB"], ["VDD"], ["INP"],
            ["CSPB"], ["xbip_bt"], ["P1D"], ["xbip_gm"], ["VSS"]]
TRACKS_B = [["P1DB"], ["CSPB"], ["DN"], ["VREFN"], ["P1"], ["P2"], ["VCM"]]
PORT_LINES = {"CSPB": "A", "P1DB": "A"}
UNUSED = ["P1B", "P2B", "P2D", "P2DB"]
LABEL_MET1 = {"VDD", "VSS", "CSPT", "XP"}

# Pitches (um)
GAP = 1.25              # flat devices: diffusion end to the next one's start
GROUP_GAP = 1.9         # wells of two nets 1.27 apart (nwell.2a)
TALL_GAP = 2.6
AXIS = 0.7
SHIFT_N = 0.4           # row N against row P, so that no stubs of channel A cross
TRACK = 0.4
TRACK_PITCH = 0.7
STUB = 0.28
CLEAR = 0.75            # a row's pads to the nearest track
HEAD_OUT = 0.05         # head pad off the diffusion, for met1 spacing
FAR = 0.4               # far strip's via beyond the diffusion
JOG = 0.35              # tall gates: jog above the diffusion
EDGE = 0.6              # inner parts to the tap ring

MIRROR = {"INP": "INN", "CSPB": "CSNB", "CSPT": "CSNT", "XP": "XN", "DPB": "DNB", "DN": "DP", "ZP": "ZN"}


def mirror(net):
    return net.replace("xbip", "xbin") if net.startswith("xbip") else MIRROR.get(net, net)


def partner(name):
    if name.startswith("XBIP"):
        return "XBIN" + name[4:]
    i = name.rfind("P")
    return name[:i] + "N" + name[i + 1:]


def kind(dev):
    return "pfet" in dev.model, "lvt" in dev.model


def flat(cell, dev, x, y, up, pins):
    """A device turned a quarter (gate across, source strip at the bottom), head on the left.
    The near strip takes the drain; the far strip is carried right to its via."""
    pmos, lvt = kind(dev)
    w, l = dev.w, dev.l
    m = mosfet(cell, x, y, w, l, 1, pmos, lvt, rot=True)
    d, g, s, _ = dev.nets
    near, far = (m["strips"][1], m["strips"][0]) if up else (m["strips"][0], m["strips"][1])
    y_near, y_far, y_gate = near["m1"].cy, far["m1"].cy, y + SD + l / 2

    # gate head
    xh = x - (PC_P if pmos else PC_N) - LICON / 2 - HEAD_OUT
    box(cell, "poly", xh - 0.165, y_gate - 0.135, xh + 0.165, y_gate + 0.135)
    box(cell, "poly", xh, y + SD, x, y + SD + l)
    poly_contact(cell, xh, y_gate)

    # far strip out to the right
    xr = x + w + FAR
    box(cell, "met1", x + w / 2, far["m1"].y1, xr + 0.16, far["m1"].y2)
    for net, px, py in ((g, xh, y_gate), (d, x + w / 2, y_near), (s, xr, y_far)):
        via(cell, px, py, "met1", "met2")
        pins.append((net, px, py))
    return m


def tall(cell, devs, x, y_top, pins, ports):
    """A stack of upright devices on one diffusion, top at y_top; gates jog out left and right."""
    w, l = devs[0].w, devs[0].l
    nf = len(devs)
    nets = [devs[0].nets[0], devs[0].nets[2]]
    contacts = [0, 1]
    if nf == 2:
        ends = [devs[0].nets[0], devs[0].nets[2]], [devs[1].nets[0], devs[1].nets[2]]
        common = (set(ends[0]) & set(ends[1])).pop()
        nets = [[n for n in ends[0] if n != common][0], common, [n for n in ends[1] if n != common][0]]
        # An inner node of the pair stays uncontacted.
        contacts = [0, 1, 2] if common in ports else [0, 2]
    y = y_top - w
    m = mosfet(cell, x, y, w, l, nf, False, True, contacts=contacts)

    # gates
    y_jog = y_top + JOG
    x_heads = [x - 0.6, m["diff"].x2 + 0.6]
    for k, (dev, gate) in enumerate(zip(devs, m["gates"])):
        xh = x_heads[k]
        box(cell, "poly", gate.x1, y_top, gate.x2, y_jog)
        box(cell, "poly", min(xh - 0.165, gate.x1), y_jog - 0.135, max(xh + 0.165, gate.x2), y_jog + 0.135)
        poly_contact(cell, xh, y_jog)
        via(cell, xh, y_jog, "met1", "met2")
        pins.append((dev.nets[1], xh, y_jog))

    # strips
    strips = {}
    for k, (net, strip) in enumerate(zip(nets, m["strips"])):
        if k not in contacts:
            continue
        strips[net] = strip
        if net not in LABEL_MET1:
            via(cell, strip["m1"].cx, y_top - 0.3, "met1", "met2")
            pins.append((net, strip["m1"].cx, y_top - 0.3))
    return m, strips


def width(entry, devices):
    if isinstance(entry, tuple):
        return entry[1]
    return devices[entry].w + GAP


def row_flat(cell, entries, devices, x, y, up, pins, slots):
    for entry in entries:
        if isinstance(entry, tuple):
            slots[entry[0]] = x + entry[1] / 2
        else:
            dev = devices[entry]
            length = dev.l + 2 * SD
            flat(cell, dev, x + 0.6, y - length if up else y, up, pins)
        x += width(entry, devices)
    return x


def drop(cell, cuts, net, x, y):
    """A via2 from a stub to its track; a stub of the same net close by shares its cut and is
    joined to it on met2."""
    near = [xc for n, xc in cuts.setdefault(y, []) if n == net and abs(xc - x) < 0.6]
    for xc in near:
        box(cell, "met2", min(x, xc) - STUB / 2, y - 0.185, max(x, xc) + STUB / 2, y + 0.185)
    if all(abs(xc - x) >= 0.4 for xc in near):
        box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        cuts[y].append((net, x))


def supply_stack(cell, x, y):
    """met1 up to a track: via1 with its pads, then a via2 inside the track's width."""
    via(cell, x, y, "met1", "met2")
    box(cell, "met2", x - STUB / 2, y - 0.185, x + STUB / 2, y + 0.185)
    box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def check(stubs, lines):
    """Stop on stubs or track segments of two nets that would touch."""
    for i, (n1, x1, a1, b1) in enumerate(stubs):
        for n2, x2, a2, b2 in stubs[i + 1:]:
            if n1 != n2 and abs(x1 - x2) < 0.46 and a1 < b2 + 0.14 and a2 < b1 + 0.14:
                raise ValueError(f"stubs {n1} at {x1:.3f} ({a1:.2f} to {b1:.2f}) and {n2} at {x2:.3f} "
                                 f"({a2:.2f} to {b2:.2f}) collide")
    for y, segments in lines.items():
        for i, (n1, a1, b1) in enumerate(segments):
            for n2, a2, b2 in segments[i + 1:]:
                if a1 < b2 + 0.3 and a2 < b1 + 0.3:
                    raise ValueError(f"tracks {n1} and {n2} overlap at y {y:.2f}")


def draw():
    ports, devices = read_cell("int1_sw")
    devices = {d.name: d for d in devices}
    for name, dev in devices.items():
        if name.startswith("XBIP") or name in ("XMRPP", "XMRNP", "XMZP1", "XMZP2", "XMCP", "XMXP"):
            other = devices[partner(name)]
            assert (other.w, other.l, other.model) == (dev.w, dev.l, dev.model), name
            assert other.nets == [mirror(n) for n in dev.nets], name
    print(f"int1_sw: {len(devices)} devices, {len(ports)} ports, halves mirror")

    layout = new_layout()
    top = layout.create_cell("int1_sw")
    half = layout.create_cell("int1_sw_half")
    pins_a, pins_b, slots = [], [], {}

    # Row P: pfets, diffusion bottoms at y = 0
    size = sum(sum(width(e, devices) for e in entries) for _, entries in ROW_P) + GROUP_GAP * (len(ROW_P) - 1)
    x = -AXIS - size
    x_left = x
    y_tap = max(devices[e].l for _, es in ROW_P for e in es if isinstance(e, str)) + 2 * SD + 0.45
    wells = {}
    for well, entries in ROW_P:
        x_end = row_flat(half, entries, devices, x, 0, False, pins_a, slots)
        if well:
            x2 = 0 if well == "VDD" else x_end
            wells[well] = tap_ring(half, x, 0, x2, y_tap + 0.34, pmos_well=True, sides="n")["n"]
            via(half, slots[well], wells[well].cy, "met1", "met2")
            pins_a.append((well, slots[well], wells[well].cy))
        x = x_end + GROUP_GAP
    print(f"row P: {size:.2f} um, top {y_tap + 0.34:.2f}")

    # Channel A
    y_a = [-CLEAR - k * TRACK_PITCH for k in range(len(TRACKS_A))]
    track_a = {net: y for y, nets in zip(y_a, TRACKS_A) for net in nets}

    # Row N: nfets, tops under channel A, a p-tap strip under them
    y_n = y_a[-1] - CLEAR
    size = sum(width(e, devices) for e in ROW_N)
    row_flat(half, ROW_N, devices, x_left + SHIFT_N, y_n, True, pins_a, slots)
    y_ptap = y_n - max(devices[e].l for e in ROW_N if isinstance(e, str)) - 2 * SD - 0.45 - 0.34
    print(f"row N: {size:.2f} um, p-tap at {y_ptap:.2f}")

    # Channel B
    y_b = [y_ptap - 0.5 - k * TRACK_PITCH for k in range(len(TRACKS_B))]
    track_b = {net: y for y, nets in zip(y_b, TRACKS_B) for net in nets}

    # Row T: the wide nfets upright, gate jogs under channel B
    y_t = y_b[-1] - CLEAR - JOG
    stacks = [[devices[n] for n in entry.split("+")] for entry in ROW_T]
    sizes = [len(s) * (s[0].l + SD) + SD for s in stacks]
    x = -AXIS - 0.6 - sum(sizes) - TALL_GAP * (len(stacks) - 1)
    x_left = min(x_left, x - 1.0)
    met1_ports = {}
    for devs, size in zip(stacks, sizes):
        m, strips = tall(half, devs, x, y_t, pins_b, ports)
        met1_ports.update({n: s for n, s in strips.items() if n in LABEL_MET1})
        x += size + TALL_GAP
    y_bottom = y_t - max(s[0].w for s in stacks) - 0.9
    print(f"row T: {len(stacks)} stacks, bottom {y_bottom:.2f}")

    # MIM: BT landing over its riser, CT by met4 to a stack beside the plate
    cb = devices["XBIP_CB"]
    cap = mim(half, slots["xbip_bt"] + 0.5 - cb.w, y_tap + 0.34 + 1.0, cb.w, cb.l, contact_side="s")
    y_land = cap["landing"].y1
    box(half, "via2", slots["xbip_bt"] - 0.1, y_land - 0.1, slots["xbip_bt"] + 0.1, y_land + 0.1)
    box(half, "met2", slots["xbip_bt"] - 0.185, y_land - 0.185, slots["xbip_bt"] + 0.185, y_land + 0.185)
    pins_a.append(("xbip_bt", slots["xbip_bt"], y_land))
    y_ct = cap["capm"].cy
    assert slots["xbip_ct"] - cap["capm"].x2 >= 1.61, "CT stack too near the capm"
    via(half, slots["xbip_ct"], y_ct, "met2", "met4")
    box(half, "met4", cap["met4"].x2 - 0.3, y_ct - 0.25, slots["xbip_ct"] + 0.25, y_ct + 0.25)
    pins_a.append(("xbip_ct", slots["xbip_ct"], y_ct))
    y_top = cap["met3"].y2 + 0.5

    # Carry CSPB and P1DB down to channel B
    risers = [(net, slots[net], track_a[net]) for net in ("CSPB", "P1DB")]
    pins_b += risers

    # Draw the stubs, then the tracks out to the ports
    ring = Box(x_left - EDGE - 0.34, y_bottom - 0.34, -x_left + EDGE + 0.34, y_top + 0.34)
    x_vss = ring.x1 + 0.17
    stubs, lines, ends, cuts = [], {}, {}, {}
    for pins, tracks, risen in ((pins_a, track_a, set()), (pins_b, track_b, set(risers))):
        for pin in pins:
            net, px, py = pin
            yt = tracks[net]
            a, b = min(py, yt) - 0.185, max(py, yt) + 0.185
            box(half, "met2", px - STUB / 2, a, px + STUB / 2, b)
            drop(half, cuts, net, px, yt)
            if pin in risen:
                drop(half, cuts, net, px, py)
            stubs.append((net, px, a, b))
            lo, hi = ends.get((net, yt), (px, px))
            ends[net, yt] = (min(lo, px), max(hi, px))
    for (net, yt), (lo, hi) in ends.items():
        channel = "A" if yt in y_a else "B"
        supply = net in ("VDD", "VSS")
        port_line = net in ports and not supply and PORT_LINES.get(net, channel) == channel
        lo, hi = (ring.x1 if port_line else lo - 0.3), (0 if mirror(net) == net else hi + 0.3)

        # Tie each half's supply tracks to met1 at its own edge.
        if supply:
            lo, hi = (x_vss - 0.2 if net == "VSS" else x_vss + 0.4), max(ends[net, yt]) + 0.3
        box(half, "met3", lo, yt - TRACK / 2, hi, yt + TRACK / 2)
        lines.setdefault(yt, []).append((net, lo, hi))
        if supply:
            supply_stack(half, lo + 0.2, yt)
            stubs.append((net, lo + 0.2, yt - 0.185, yt + 0.185))
        if port_line:
            label(top, "met3", net, lo + 0.3, yt)
            if mirror(net) != net:
                label(top, "met3", mirror(net), -(lo + 0.3), yt)
    check(stubs, lines)
    print(f"channels: {len(y_a)} + {len(y_b)} tracks, {len(stubs)} stubs")

    # Take the summing-node and top-plate strips down to the bottom edge
    for net, strip in met1_ports.items():
        m1 = strip["m1"]
        box(half, "met1", m1.x1, y_bottom + 0.3, m1.x2, m1.y2)
        label(top, "met1", net, m1.cx, y_bottom + 0.5)
        label(top, "met1", mirror(net), -m1.cx, y_bottom + 0.5)
    label(top, "met1", "VDD", x_vss + 0.6, track_a["VDD"])

    # Place the P half and its mirror
    place(top, half, 0, 0)
    place(top, half, 0, 0, mirror=True)

    # Tie the substrate: ring and a strip under row N
    vss = tap_ring(top, ring.x1, ring.y1, ring.x2, ring.y2)
    tap_ring(top, ring.x1, y_ptap, ring.x2, y_ptap + 0.34, sides="s")
    label(top, "met1", "VSS", vss["s"].cx, vss["s"].cy)

    # Give the unused ports a labelled pad at the top edge
    for k, net in enumerate(UNUSED):
        x = -3.0 + 2.0 * k
        box(top, "met3", x - 0.4, y_top - 0.6, x + 0.4, y_top)
        label(top, "met3", net, x, y_top - 0.3)
    return layout, top


if __name__ == "__main__":
    layout, top = draw()
    save(layout, top, sys.argv)
