# int1_cap layout
import sys
from collections import Counter

from primitives import Box, box, cut_row, label, new_layout, read_cell, save, tap_ring, via

# Placement, top row first, columns -6 to 6: Cs1 (SP, SN), Ci1 (IP, IN), dummies (--). A turn of
# 180 degrees maps the plan onto itself with P and N exchanged, and every group's centroid is the
# centre unit.
PLAN = [
    "-- -- -- -- -- -- -- -- -- -- -- -- --",
    "-- -- IP IN IN IP IP SN IP IN IN IP --",
    "-- SP IN IP IN IN -- IP IN SP IP IN --",
    "-- SN IP IN SP IP -- IN SN IP IN SP --",
    "-- IP IN SN IP IN -- IP IP IN IP SN --",
    "-- IN IP IP IN SP IN IN IP IP IN -- --",
    "-- -- -- -- -- -- -- -- -- -- -- -- --",
]
GROUPS = {"SP": ("CSPT", "CSPB"), "SN": ("CSNT", "CSNB"), "IP": ("XP", "Y1P"), "IN": ("XN", "Y1N"), "--": ("VSS", "VSS")}
SWAP = {"SP": "SN", "SN": "SP", "IP": "IN", "IN": "IP", "--": "--"}
NET_SWAP = {top: GROUPS[SWAP[g]][0] for g, (top, _) in GROUPS.items()}
NET_SWAP.update({bottom: GROUPS[SWAP[g]][1] for g, (_, bottom) in GROUPS.items()})

# Pitches (um)
GAP_X = 7.2
GAP_Y = 2.0
PLATE = 0.14
TOP_INSET = 0.1
TAB = 0.5
TAB_CUT_Y = -0.3        # via2 0.2 from capm: Magic grows via2 by 0.04 before capm.8
TRACK_W = 0.6
STUB_H = 1.0
RAIL_W = 1.0
RAIL_X = (1.25, 3.75, 6.25, 8.75)
CUT = 0.2
CUT_PITCH = 0.4
BUS_W = 1.0
BUS_PITCH = 1.6
BUS_CLEAR = 2.0

# Rails under each column, by bottom-plate net; P nets run up, N nets down
RAIL = {"Y1P": 0, "CSPB": 1, "CSNB": 2, "Y1N": 3}

# Channel slots, from the left unit's capm: its N tracks near it, the right unit's P tracks near that,
# a VSS shield between them. Tracks keep 1.4 um from the units' top plates: at 0.4 um the tracks
# beside the other side's units bridged XP and XN by about 9 fF more.
SLOTS_DOWN = (1.6, 2.6)
SLOTS_UP = (5.6, 4.6)
SHIELD_SLOT = 3.6

# Bus levels out from the array; VSS shields the summing node from the switched plates
BUSES = ["VSS", "XP", "VSS", "CSPT", "CSPB", "Y1P"]
SUMMING = "XP"


class Turn:
    """Draws in the cell, turned half a circle when turned is set."""

    def __init__(self, cell, turned):
        self.cell, self.s = cell, -1 if turned else 1

    def box(self, layer, x1, y1, x2, y2):
        return box(self.cell, layer, self.s * x1, self.s * y1, self.s * x2, self.s * y2)

    def cuts(self, cut, x, y, nx, ny):
        w, h = (nx - 1) * CUT_PITCH + CUT, (ny - 1) * CUT_PITCH + CUT
        x, y = self.s * x, self.s * y
        return cut_row(self.cell, cut, x - w / 2, y - h / 2, x + w / 2, y + h / 2, CUT, CUT_PITCH - CUT)

    def net(self, name):
        return name if self.s == 1 else NET_SWAP[name]


def unit(t, unit_size, x0, y0, tabs=("s",)):
    """One MIM unit: capm, met3 plate with its tabs, via3 array, met4 top plate."""
    t.box("capm", x0, y0, x0 + unit_size, y0 + unit_size)
    low = y0 - TAB if "s" in tabs else y0 - PLATE
    high = y0 + unit_size + TAB if "n" in tabs else y0 + unit_size + PLATE
    t.box("met3", x0 - PLATE, low, x0 + unit_size + PLATE, high)
    t.box("met4", x0 + TOP_INSET, y0 + TOP_INSET, x0 + unit_size - TOP_INSET, y0 + unit_size - TOP_INSET)
    n = int(round((unit_size - 0.6 - CUT) / CUT_PITCH)) + 1
    t.cuts("via3", x0 + unit_size / 2, y0 + unit_size / 2, n, n)


def draw_half(t, grid, unit_size, buses):
    """Units, rails, tracks and bus segments of the left half and the centre column's top."""
    pitch_x, pitch_y = unit_size + GAP_X, unit_size + GAP_Y
    half = sorted(p for p in grid if p[0] < 0 or (p[0] == 0 and p[1] > 0))
    x_bus = -6 * pitch_x - unit_size / 2 - 1.0
    rails, tracks = {}, {}
    levels = {}
    for net, up, y in buses:
        levels.setdefault((net, up), y)

    # Choose near and far slots: a column's Cs1 unit takes the near slot when it is the extreme unit
    near = {}
    for c in {p[0] for p in half}:
        for up, cs, ci in ((True, "SP", "IP"), (False, "SN", "IN")):
            rows = {g: [r for (cc, r) in half if cc == c and grid[cc, r] == g] for g in (cs, ci)}
            if rows[cs] and rows[ci]:
                end = max(rows[ci]) if up else min(rows[ci])
                cs_near = (rows[cs][0] > end) if up else (rows[cs][0] < end)
                near[c, up] = cs if cs_near else ci
            else:
                near[c, up] = cs if rows[cs] else ci

    for c, r in half:
        g = grid[c, r]
        x0, y0 = c * pitch_x - unit_size / 2, r * pitch_y - unit_size / 2
        unit(t, unit_size, x0, y0)
        top_net, bottom_net = GROUPS[g]

        # Drop the bottom plate to its rail
        up = g in ("SP", "IP") or (g == "--" and r >= 0)
        pos = RAIL.get(bottom_net, 3 if up else 0)
        xr = x0 + RAIL_X[pos]
        t.cuts("via2", xr, y0 + TAB_CUT_Y, 2, 1)
        end = y0 + TAB_CUT_Y + (-0.5 if up else 0.5)
        rail = rails.setdefault((xr, up), [bottom_net, end])
        assert rail[0] == bottom_net, (c, r)
        rail[1] = min(rail[1], end) if up else max(rail[1], end)
        if g == "--":
            for xd in (unit_size / 4, 3 * unit_size / 4):
                t.cuts("via3", x0 + xd, y0 + TAB_CUT_Y, 1, 1)
                t.box("met4", x0 + xd - 0.2, y0 - TAB, x0 + xd + 0.2, y0 + 2 * TOP_INSET)
            continue

        # Run the top plate to its track: P nets left and up, N nets right and down
        slot = (SLOTS_UP if up else SLOTS_DOWN)[0 if near[c, up] == g else 1]
        xc = (c - 1) * pitch_x + unit_size / 2 + slot if up else c * pitch_x + unit_size / 2 + slot
        ys = r * pitch_y
        if up:
            t.box("met4", xc - TRACK_W / 2, ys - STUB_H / 2, x0 + 2 * TOP_INSET, ys + STUB_H / 2)
        else:
            t.box("met4", x0 + unit_size - 2 * TOP_INSET, ys - STUB_H / 2, xc + TRACK_W / 2, ys + STUB_H / 2)
        track = tracks.setdefault((xc, up), [top_net, ys])
        assert track[0] == top_net, (c, r)
        track[1] = min(track[1], ys) if up else max(track[1], ys)

    # Draw the tracks and rails to their buses
    for (xc, up), (net, ys) in tracks.items():
        yb = levels[net, up]
        t.box("met4", xc - TRACK_W / 2, ys + (-1 if up else 1) * STUB_H / 2, xc + TRACK_W / 2, yb + (1 if up else -1) * BUS_W / 2)
        t.cuts("via3", xc, yb, 1, 2)
    for (xr, up), (net, end) in rails.items():
        yb = levels[net, up]
        t.box("met2", xr - RAIL_W / 2, end, xr + RAIL_W / 2, yb + (1 if up else -1) * BUS_W / 2)
        t.cuts("via2", xr, yb, 2, 2)

    # Shield every channel from the first VSS bus below to the first above
    y_low, y_high = levels["VSS", False], levels["VSS", True]
    for c in range(-5, 1):
        xs = (c - 1) * pitch_x + unit_size / 2 + SHIELD_SLOT
        t.box("met4", xs - TRACK_W / 2, y_low - BUS_W / 2, xs + TRACK_W / 2, y_high + BUS_W / 2)
        for y in (y_low, y_high):
            t.cuts("via3", xs, y, 1, 2)

    # Draw the bus segments, VSS out to the ring
    for net, up, y in buses:
        x1 = x_bus - 1.0 if net == "VSS" else x_bus
        t.box("met3", x1, y - BUS_W / 2, 0.5, y + BUS_W / 2)
        if net == "VSS":
            via(t.cell, t.s * (x_bus - 0.83), t.s * y, "met1", "met3")

    # Take the summing node out at the array's middle
    y_exit = levels[SUMMING, True]
    y_end = max(y for _, _, y in buses) + BUS_W / 2 + 1.0
    t.box("met4", -TRACK_W / 2, y_exit - BUS_W / 2, TRACK_W / 2, y_end)
    t.cuts("via3", 0, y_exit, 1, 2)
    print(f"int1_cap half {t.s:+d}: {len(tracks)} tracks, {len(rails)} rails")
    return x_bus, y_end, len(tracks), len(rails)


def draw():
    ports, devices = read_cell("int1_cap")
    sizes = {(d.w, d.l) for d in devices}
    assert len(sizes) == 1, "int1_cap: units of one size"
    unit_size = sizes.pop()[0]
    found = Counter(tuple(d.nets) for d in devices)
    grid = {(j - 6, 3 - i): g for i, line in enumerate(PLAN) for j, g in enumerate(line.split())}
    planned = Counter(GROUPS[g] for g in grid.values() if g != "--")
    assert found == planned, f"int1_cap: schematic {dict(found)} against plan {dict(planned)}"
    assert all(grid[-c, -r] == SWAP[g] for (c, r), g in grid.items()), "plan is not symmetric"
    print("int1_cap: " + ", ".join(f"{top} {n}" for (top, _), n in sorted(found.items())) + f", unit {unit_size:g} um")

    layout = new_layout()
    top = layout.create_cell("int1_cap")

    pitch_y = unit_size + GAP_Y
    buses = bus_levels(3 * pitch_y + unit_size / 2 + TAB)

    # Draw both halves
    for turned in (False, True):
        t = Turn(top, turned)
        x_bus, y_end, _, _ = draw_half(t, grid, unit_size, buses)
        for net, up, y in buses:
            if net != "VSS" and up:
                label(top, "met3", t.net(net), t.s * (x_bus + 1.0), t.s * y)
        label(top, "met4", t.net(SUMMING), 0, t.s * (y_end - 0.3))

    # Centre dummy, tabs on both sides and tied both ways
    pitch_y = unit_size + GAP_Y
    t = Turn(top, False)
    unit(t, unit_size, -unit_size / 2, -unit_size / 2, tabs=("s", "n"))
    for s in (1, -1):
        ts = Turn(top, s < 0)
        xr = -unit_size / 2 + RAIL_X[0]
        y_tab = -unit_size / 2 + TAB_CUT_Y
        ts.cuts("via2", xr, y_tab, 2, 1)
        ts.box("met2", xr - RAIL_W / 2, y_tab - pitch_y + 0.5, xr + RAIL_W / 2, y_tab + 0.5)
        for xd in (unit_size / 4, 3 * unit_size / 4):
            ts.cuts("via3", -unit_size / 2 + xd, y_tab, 1, 1)
            ts.box("met4", -unit_size / 2 + xd - 0.2, -unit_size / 2 - TAB, -unit_size / 2 + xd + 0.2, -unit_size / 2 + 2 * TOP_INSET)

    # Tie the substrate around the whole
    x_ring = x_bus - 0.83 - 0.17
    ring = tap_ring(top, x_ring, -(y_end + 0.6), -x_ring, y_end + 0.6)
    label(top, "met1", "VSS", ring["w"].cx, 0)
    return layout, top


def bus_levels(y_array):
    """(net, up, centre line) of every bus: the P nets above the array, their N partners below."""
    buses = []
    for k, net in enumerate(BUSES):
        y = y_array + BUS_CLEAR + BUS_W / 2 + k * BUS_PITCH
        buses += [(net, True, y), (NET_SWAP[net], False, -y)]
    return buses


if __name__ == "__main__":
    layout, top = draw()
    save(layout, top, sys.argv)
