# int1_cap layout
import klayout.db as db

# Layers
CAPM = (89, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
TEXT = {MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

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
BUS_W = 1.0
BUS_PITCH = 1.6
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
MIRROR = {"SP": "SN", "SN": "SP", "IP": "IN", "IN": "IP", "--": "--"}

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


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*layer)).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cuts(cell, layer, xc, yc, nx, ny):
    x0 = xc - (nx - 1) * CUT_PITCH / 2
    y0 = yc - (ny - 1) * CUT_PITCH / 2
    for i in range(nx):
        for j in range(ny):
            x = x0 + i * CUT_PITCH
            y = y0 + j * CUT_PITCH
            box(cell, layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def label(cell, layer, name, x, y):
    cell.shapes(cell.layout().layer(*TEXT[layer])).insert(db.DText(name, db.DTrans(x, y)))


def mim_unit(layout):
    cell = layout.create_cell("int1_cap_unit")
    box(cell, CAPM, 0, 0, UNIT, UNIT)
    box(cell, MET3, -PLATE, -TAB, UNIT + PLATE, UNIT + PLATE)
    box(cell, MET4, TOP_INSET, TOP_INSET, UNIT - TOP_INSET, UNIT - TOP_INSET)
    n = int(round((UNIT - 2 * VIA3_MARGIN - CUT) / CUT_PITCH)) + 1
    cuts(cell, VIA3, UNIT / 2, UNIT / 2, n, n)
    return cell


def bus_pair(cell, layer, bridge, via, y_a, y_b, net_a, net_b, x_left, x_right):
    w = BUS_W / 2

    # Run net_a straight through with a jog at the centre
    box(cell, layer, x_left, y_a - w, JOG, y_a + w)
    box(cell, layer, -JOG, min(y_a, y_b) - w, JOG, max(y_a, y_b) + w)
    box(cell, layer, -JOG, y_b - w, x_right, y_b + w)

    # Cross net_b over or under it on the bridge metal
    box(cell, layer, x_left, y_b - w, -BRIDGE_GAP, y_b + w)
    box(cell, layer, BRIDGE_GAP, y_a - w, x_right, y_a + w)
    box(cell, bridge, -BRIDGE_GAP - 0.9, min(y_a, y_b) - w, BRIDGE_GAP + 0.9, max(y_a, y_b) + w)
    cuts(cell, via, -BRIDGE_GAP - 0.45, y_b, 2, 2)
    cuts(cell, via, BRIDGE_GAP + 0.45, y_a, 2, 2)

    label(cell, layer, net_a, x_left + 1.0, y_a)
    label(cell, layer, net_b, x_right - 1.0, y_a)


def draw(layout):
    top = layout.create_cell("int1_cap")
    unit = mim_unit(layout)
    rows = len(PLAN) // 2
    cols = len(PLAN[0].split()) // 2

    # Mirror the left-half top routes
    top_route = dict(TOP_ROUTE)
    for (col, group), (side, slot) in TOP_ROUTE.items():
        top_route[-col, MIRROR[group]] = ("R" if side == "L" else "L", 1 - slot)

    def origin(col, row):
        return col * PITCH_X - UNIT / 2, row * PITCH_Y - UNIT / 2

    def rail_x(col, group):
        if col == 0:
            return UNIT / 2
        if col < 0:
            return RAIL_X[BOTTOM_RAIL[group]]
        return UNIT - RAIL_X[BOTTOM_RAIL[MIRROR[group]]]

    # Place units, tabs, stubs
    rails = {}
    tracks = {}
    counts = {}
    for i, line in enumerate(PLAN):
        row = rows - i
        for j, group in enumerate(line.split()):
            col = j - cols
            x0, y0 = origin(col, row)
            top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x0, y0)))
            top_net, bottom_net = NETS[group]
            counts[group] = counts.get(group, 0) + 1

            # Drop the bottom plate to its met2 rail
            xr = x0 + rail_x(col, group)
            cuts(top, VIA2, xr, y0 + TAB_CUT_Y, 2, 1)
            rail = rails.setdefault((col, xr), [bottom_net, y0])
            assert rail[0] == bottom_net, (col, row, group)
            rail[1] = max(rail[1], y0)

            # Tie a dummy's top plate to its own bottom plate
            if group == "--":
                for xd in (UNIT / 4, 3 * UNIT / 4):
                    cuts(top, VIA3, x0 + xd, y0 + TAB_CUT_Y, 1, 1)
                    box(top, MET4, x0 + xd - 0.2, y0 - TAB, x0 + xd + 0.2, y0 + 2 * TOP_INSET)
                continue

            # Run the top plate to its met4 track
            side, slot = top_route[col, group]
            channel = col - 1 if side == "L" else col
            xc = channel * PITCH_X + UNIT / 2 + TRACK_X[slot]
            ys = y0 + UNIT / 2
            if side == "L":
                box(top, MET4, xc - TRACK_W / 2, ys - STUB_H / 2, x0 + 2 * TOP_INSET, ys + STUB_H / 2)
            else:
                box(top, MET4, x0 + UNIT - 2 * TOP_INSET, ys - STUB_H / 2, xc + TRACK_W / 2, ys + STUB_H / 2)
            track = tracks.setdefault(xc, [top_net, ys])
            assert track[0] == top_net, (col, row, group)
            track[1] = min(track[1], ys)
    print("int1_cap: " + ", ".join(f"{NETS[g][0]} {n}" for g, n in sorted(counts.items())))

    # Bus levels
    x_left = -cols * PITCH_X - UNIT / 2 - PLATE
    x_right = -x_left
    y_top = rows * PITCH_Y + UNIT / 2 + BUS_CLEAR + BUS_W / 2
    y_bottom = -rows * PITCH_Y - UNIT / 2 - BUS_CLEAR - BUS_W / 2
    top_level = {}
    for k, (left, right) in enumerate(TOP_BUSES):
        for half, nets in ((-1, left), (1, right)):
            for m, net in enumerate(nets):
                top_level[net, half] = y_top + (2 * k + m) * BUS_PITCH
    bottom_level = {("VSS", -1): y_bottom, ("VSS", 1): y_bottom}
    for k, (left, right) in enumerate(BOTTOM_BUSES):
        for half, nets in ((-1, left), (1, right)):
            for m, net in enumerate(nets):
                bottom_level[net, half] = y_bottom - (2 * k + m + 1) * BUS_PITCH

    # Draw met4 tracks up to their buses
    for xc, (net, ys) in sorted(tracks.items()):
        yb = top_level[net, -1 if xc < 0 else 1]
        box(top, MET4, xc - TRACK_W / 2, ys - STUB_H / 2, xc + TRACK_W / 2, yb + BUS_W / 2)
        cuts(top, VIA3, xc, yb, 1, 2)

    # Draw met2 rails down to their buses
    for (col, xr), (net, y0) in sorted(rails.items()):
        yb = bottom_level[net, -1 if xr < 0 else 1]
        box(top, MET2, xr - RAIL_W / 2, y0, xr + RAIL_W / 2, yb - BUS_W / 2)
        cuts(top, VIA2, xr, yb, 2, 2)

    # Draw buses
    for k, (left, right) in enumerate(TOP_BUSES):
        y_a = y_top + 2 * k * BUS_PITCH
        bus_pair(top, MET3, MET4, VIA3, y_a, y_a + BUS_PITCH, left[0], left[1], x_left, x_right)
    box(top, MET3, x_left, y_bottom - BUS_W / 2, x_right, y_bottom + BUS_W / 2)
    label(top, MET3, "VSS", x_left + 1.0, y_bottom)
    for k, (left, right) in enumerate(BOTTOM_BUSES):
        y_a = y_bottom - (2 * k + 1) * BUS_PITCH
        bus_pair(top, MET3, MET2, VIA2, y_a, y_a - BUS_PITCH, left[0], left[1], x_left, x_right)
    print(f"int1_cap: {len(tracks)} met4 tracks, {len(rails)} met2 rails")
    return top
