# ---------------------------------------------------------------------------
# rendi_core.py  common-centroid layout of the matched core
# ---------------------------------------------------------------------------

# Every unit of M1, MS and T5 to T0 is its own w=1 l=18 device in one array
# of 7 by 63 places. T0 sits on the centre and every other group is placed in
# pairs that are point-symmetric about it, so each group's centroid is the
# array's centre exactly. A linear gradient of threshold or oxide thickness, in
# any direction, then cancels about that centre in every group and in every
# ratio of groups (the copy, the trim steps and the major carry). The pairs are
# dealt out in proportion along the rows, so the groups interleave over the
# whole array and a curved gradient largely averages out too. The spare places
# and a ring of dummies around the array give every unit the same neighbours in
# etch, implant and stress, so the units at the array's edge match the inner ones.

import sys
from pathlib import Path

import gdstk

# ---------------------------------------------------------------------------
# Layers and rules
# ---------------------------------------------------------------------------

DIFF, TAP, POLY, LICON = (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, MET1, VIA1, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, MET3, VIA3, MET4 = (69, 44), (70, 20), (70, 44), (71, 20)
NSDM, PSDM, NPC, BOUNDARY = (93, 44), (94, 20), (95, 20), (235, 4)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

UNIT_L = 18.0
COLUMNS, ROWS = 7, 63
COLUMN_PITCH = 20.4              # Mc1's 140 fingers fit under the array
ROW_PITCH = 1.8
TRACK_PITCH = 1.0
BUS_PITCH = 1.0
CASCODE_ROW_PITCH = 3.0
STRIPE = 0.29                    # shared source or drain stripe between fingers

# ---------------------------------------------------------------------------
# Circuit
# ---------------------------------------------------------------------------

# Group, units, drain net (also the bus name)
GROUPS = [("M1", 200, "DM"), ("MS", 168, "DS"), ("T5", 32, "D5"), ("T4", 16, "D4"),
          ("T3", 8, "D3"), ("T2", 4, "D2"), ("T1", 2, "D1"), ("T0", 1, "D0")]
DRAIN = {name: net for name, _, net in GROUPS}
BUSES = ["X", "DM", "DS", "D5", "D4", "D3", "D2", "D1", "D0"]

# Cascode rows: drain net, then (gate, source, fingers, length) a device
CASCODES = [
    ("X", [("VCK", "DM", 140, 1.0)]),
    ("ON", [("MCG", "DS", 84, 1.0), ("TG5", "D5", 16, 1.0), ("TG4", "D4", 8, 1.0), ("TG3", "D3", 4, 1.0),
            ("TG2", "D2", 2, 1.0), ("TG1", "D1", 1, 1.0), ("TG0", "D0", 1, 2.0)]),
    ("DUMP", [("MCGB", "DS", 84, 1.0), ("TGB5", "D5", 16, 1.0), ("TGB4", "D4", 8, 1.0), ("TGB3", "D3", 4, 1.0),
             ("TGB2", "D2", 2, 1.0), ("TGB1", "D1", 1, 1.0), ("TGB0", "D0", 1, 2.0)]),
]
FINGER_W = 0.5


# ---------------------------------------------------------------------------
# Pattern
# ---------------------------------------------------------------------------

def pattern():
    """Group name at every place of the inner array, keyed (column, row)."""
    centre = ((COLUMNS - 1) // 2, (ROWS - 1) // 2)

    # Each row starts four columns on from the row below, so that the deal does
    # not put a group into the same columns row after row
    order = [((k + 4 * row) % COLUMNS, row) for row in range(ROWS) for k in range(COLUMNS)]
    half = [(column, row) for column, row in order if (row, column) < centre[::-1]]
    pairs = {name: units // 2 for name, units, _ in GROUPS}
    pairs["dummy"] = len(half) - sum(pairs.values())
    dealt = dict.fromkeys(pairs, 0)
    places = {centre: "T0"}
    for step, (column, row) in enumerate(half):
        name = max(pairs, key=lambda group: (step + 1) * pairs[group] / len(half) - dealt[group])
        dealt[name] += 1
        places[column, row] = places[COLUMNS - 1 - column, ROWS - 1 - row] = name

    for name, units, _ in GROUPS:
        spots = [place for place, group in places.items() if group == name]
        assert len(spots) == units, name
        assert [sum(axis) for axis in zip(*spots)] == [centre[0] * units, centre[1] * units], name
    return places


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

cell = gdstk.Cell("rendi_core")


def box(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def cut(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def via1(x, y):
    cut(VIA1, x, y, 0.15)


def via2(x, y):
    cut(VIA2, x, y, 0.2)


def riser(x, y_from, y_to):
    """met2 strap at y_from to the met3 bus at y_to, through met4 over everything between."""
    via2(x, y_from)
    box(MET3, x - 0.25, y_from - 0.25, x + 0.25, y_from + 0.25)
    cut(VIA3, x, y_from, 0.2)
    cut(VIA3, x, y_to, 0.2)
    box(MET4, x - 0.2, y_from - 0.2, x + 0.2, y_to + 0.2)


def unit(x, y, gate_track, drain_track):
    """w=1 l=18 nfet, gate from x, diffusion from y; drain_track None ties the drain to VSS."""
    box(DIFF, x - 0.29, y, x + UNIT_L + 0.29, y + 1.0)
    box(NSDM, x - 0.415, y - 0.125, x + UNIT_L + 0.415, y + 1.125)
    box(POLY, x, y - 0.13, x + UNIT_L, y + 1.13)

    # Source and drain stripes
    for stripe in (x - 0.14, x + UNIT_L + 0.14):
        for k in range(3):
            cut(LICON, stripe, y + 0.16 + 0.34 * k, 0.17)
        box(LI, stripe - 0.085, y - 0.005, stripe + 0.085, y + 1.005)
        for k in range(2):
            cut(MCON, stripe, y + 0.32 + 0.36 * k, 0.17)
        box(MET1, stripe - 0.13, y + 0.175, stripe + 0.13, y + 0.825)

    # Gate contact tab
    box(POLY, x + 0.5, y + 1.0, x + 2.6, y + 1.44)
    for k in range(6):
        cut(LICON, x + 0.7 + 0.34 * k, y + 1.275, 0.17)
    box(NPC, x + 0.515, y + 1.09, x + 2.585, y + 1.46)
    box(LI, x + 0.535, y + 1.19, x + 2.565, y + 1.36)
    for k in range(5):
        cut(MCON, x + 0.8 + 0.4 * k, y + 1.275, 0.17)
    box(MET1, x + 0.6, y + 1.145, x + 2.55, y + 1.405)
    via1(x + gate_track, y + 1.275)

    # Stubs to the tracks
    if drain_track is None:
        box(MET1, x - 0.27, y + 0.35, x + UNIT_L + 0.27, y + 0.65)
    else:
        box(MET1, x - 0.27, y + 0.35, x + TRACK["VSS"] + 0.16, y + 0.65)
        box(MET1, x + drain_track - 0.16, y + 0.35, x + UNIT_L + 0.27, y + 0.65)
        via1(x + drain_track, y + 0.5)
    via1(x + TRACK["VSS"], y + 0.5)


def cascode(x, y, fingers, length, gate, strap_y):
    """Fingers of w=0.5 from x (gate pad first), diffusion from y; returns the source strap's span."""
    first = x + 1.6
    pitch = length + STRIPE
    end = first + fingers * pitch
    w = FINGER_W

    # Gate pad and the poly strip that joins the fingers
    box(POLY, x + 0.15, y + w + 0.11, end - STRIPE, y + w + 0.44)
    for k in range(2):
        cut(LICON, x + 0.45 + 0.4 * k, y + w + 0.275, 0.17)
    box(NPC, x + 0.265, y + w + 0.09, x + 1.035, y + w + 0.46)
    box(LI, x + 0.285, y + w + 0.19, x + 1.015, y + w + 0.36)
    cut(MCON, x + 0.65, y + w + 0.275, 0.17)
    box(MET1, x + 0.3, y + w + 0.13, x + 1.0, y + w + 0.42)
    label(MET1, gate, x + 0.65, y + w + 0.275)

    # Fingers
    box(DIFF, first - STRIPE, y, end, y + w)
    box(NSDM, first - STRIPE - 0.125, y - 0.125, end + 0.125, y + w + 0.125)
    for k in range(fingers):
        box(POLY, first + k * pitch, y - 0.13, first + k * pitch + length, y + w + 0.44)

    # Stripes: sources up to the top strap, drains down to the bottom one
    for k in range(fingers + 1):
        stripe = first - STRIPE / 2 + k * pitch
        cut(LICON, stripe, y + w / 2, 0.17)
        box(LI, stripe - 0.085, y, stripe + 0.085, y + w)
        cut(MCON, stripe, y + w / 2, 0.17)
        if k % 2 == 0:
            box(MET1, stripe - 0.13, y + 0.1, stripe + 0.13, strap_y[0] + 0.16)
            via1(stripe, strap_y[0])
        else:
            box(MET1, stripe - 0.13, strap_y[1] - 0.16, stripe + 0.13, y + w - 0.1)
            via1(stripe, strap_y[1])
    left, right = first - STRIPE / 2 - 0.3, end - STRIPE / 2 + 0.3
    box(MET2, left, strap_y[0] - 0.15, right, strap_y[0] + 0.15)
    return left, right


def tie(x0, y0, x1, y1):
    """p+ tap with contacts to li, which carries it to the ring."""
    box(TAP, x0, y0, x1, y1)
    box(LI, x0, y0, x1, y1)
    box(PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1)
    for k in range(int((y1 - y0) // 0.5) - 1):
        cut(LICON, (x0 + x1) / 2, y0 + 0.5 * (k + 1), 0.17)


def ring(x0, y0, x1, y1, width=0.6):
    """Substrate ring: p+ tap with its contacts and metal, inner edge at the box given."""
    sides = [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
             (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]
    for sx0, sy0, sx1, sy1 in sides:
        box(TAP, sx0, sy0, sx1, sy1)
        box(LI, sx0, sy0, sx1, sy1)
        box(MET1, sx0, sy0, sx1, sy1)
        horizontal = sx1 - sx0 > sy1 - sy0
        count = int(((sx1 - sx0) if horizontal else (sy1 - sy0)) // 0.5) - 1
        for k in range(count):
            cx = sx0 + 0.5 * (k + 1) if horizontal else (sx0 + sx1) / 2
            cy = (sy0 + sy1) / 2 if horizontal else sy0 + 0.5 * (k + 1)
            cut(LICON, cx, cy, 0.17)
            cut(MCON, cx, cy, 0.17)
    box(PSDM, x0 - width - 0.125, y0 - width - 0.125, x1 + width + 0.125, y0 + 0.125)
    box(PSDM, x0 - width - 0.125, y1 - 0.125, x1 + width + 0.125, y1 + width + 0.125)
    box(PSDM, x0 - width - 0.125, y0, x0 + 0.125, y1)
    box(PSDM, x1 - 0.125, y0, x1 + width + 0.125, y1)


# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

# Tracks over each column's gates, at this offset from the gate's left end
TRACK = {"VSS": 1.0, "X": 2.0}
TRACK |= {net: 3.0 + TRACK_PITCH * k for k, net in enumerate(BUSES[1:])}


def main(out):
    places = pattern()

    # Inner array, with a ring of dummies: grid columns 0..COLUMNS+1, rows 0..ROWS+1
    grid = {}
    for column in range(COLUMNS + 2):
        for row in range(ROWS + 2):
            grid[column, row] = places.get((column - 1, row - 1), "dummy")
    bus_y = {net: -1.5 - BUS_PITCH * k for k, net in enumerate(BUSES)}
    bus_x = {net: [] for net in BUSES}
    top = (ROWS + 1) * ROW_PITCH + 1.44

    for column in range(COLUMNS + 2):
        x = column * COLUMN_PITCH
        reach = {}
        for row in range(ROWS + 2):
            name = grid[column, row]
            y = row * ROW_PITCH
            if name == "dummy":
                unit(x, y, TRACK["VSS"], None)
                continue
            net = DRAIN[name]
            unit(x, y, TRACK["X"], TRACK[net])
            reach["X"] = reach[net] = y + 0.5 + 1.0

        # Tracks: VSS up to the ring, X and drains down to their buses
        box(MET2, x + TRACK["VSS"] - 0.15, -0.2, x + TRACK["VSS"] + 0.15, top + 1.46)
        via1(x + TRACK["VSS"], top + 1.3)
        for net, upper in reach.items():
            xt = x + TRACK[net]
            box(MET2, xt - 0.15, bus_y[net] - 0.2, xt + 0.15, upper)
            via2(xt, bus_y[net])
            bus_x[net].append(xt)

    # Cascodes under the buses
    left = 2.5
    y = bus_y[BUSES[-1]] - 2.5 - FINGER_W - 0.9
    risers = []
    drain_strap = {}
    for index, (drain, devices) in enumerate(CASCODES):
        strap_y = (y + FINGER_W + 0.75, y - 0.6)
        x = left
        for gate, source, fingers, length in devices:
            start, end = cascode(x, y, fingers, length, gate, strap_y)
            # Risers 10 um into Mc1, at the left end of an on cascode and the right end of an off one
            spot = {0: start + 10.0, 1: start + 0.3, 2: end - 0.3}[index]
            risers.append((spot, strap_y[0], source))
            x = end + 1.2
        box(MET2, left - (1.15 if drain == "ON" else 0.0), strap_y[1] - 0.15, x - 1.2, strap_y[1] + 0.15)
        if drain == "X":
            risers.append((left + 1.6 + 11.0, strap_y[1], "X"))
        drain_strap[drain] = strap_y[1]
        y -= CASCODE_ROW_PITCH
    spots = sorted(spot for spot, _, _ in risers)
    assert all(b - a >= 0.8 for a, b in zip(spots, spots[1:])), "risers too close"
    for spot, strap, net in risers:
        riser(spot, strap, bus_y[net])
        bus_x[net].append(spot)

    # Buses
    for net, xs in bus_x.items():
        box(MET3, min(xs) - 0.3, bus_y[net] - 0.25, max(xs) + 0.3, bus_y[net] + 0.25)
    label(MET3, "X", min(bus_x["X"]), bus_y["X"])

    # Output cascodes in a row of their own under the off row, XMON from ON to DET
    # and XMOF from DUMP to VCL, their gates joined in poly
    strap_y = (y + FINGER_W + 0.75, y - 0.6)
    on_start, on_end = cascode(left, y, 8, 2.0, "VREF", strap_y)
    off_start, off_end = cascode(on_end + 1.2, y, 8, 2.0, "VREF", strap_y)
    box(POLY, on_end - 0.3 - STRIPE / 2, y + FINGER_W + 0.11, on_end + 1.35, y + FINGER_W + 0.44)
    for start, end, net in ((on_start, on_end, "DET"), (off_start, off_end, "VCL")):
        box(MET2, start, strap_y[1] - 0.15, end, strap_y[1] + 0.15)
        label(MET2, net, start + 0.3, strap_y[1])

    # XMON's sources round the left of the rows to ON, XMOF's straight up to DUMP
    box(MET2, left - 1.15, strap_y[0] - 0.15, on_start, strap_y[0] + 0.15)
    box(MET2, left - 1.15, strap_y[0] - 0.15, left - 0.85, drain_strap["ON"] + 0.15)
    box(MET2, off_start, strap_y[0] - 0.15, off_start + 0.6, drain_strap["DUMP"] + 0.15)

    # Substrate ring around everything, with a tie in every gap between columns
    # that reaches down to Mc1, because no diffusion may lie 15 um from a tap
    (x0, y0), (x1, y1) = cell.bounding_box()
    x0, y0, x1, y1 = x0 - 1.5, y0 - 1.5, x1 + 1.5, top + 1.0
    ring(x0, y0, x1, y1)
    for column in range(COLUMNS + 1):
        gap = column * COLUMN_PITCH + UNIT_L + 0.85
        tie(gap, bus_y[BUSES[-1]] - 2.0, gap + 0.7, y1)
    label(MET1, "VSS", x0 - 0.3, (y0 + y1) / 2)
    box(BOUNDARY, x0 - 0.6, y0 - 0.6, x1 + 0.6, y1 + 0.6)

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("rendi_core")
    library.add(cell)
    library.write_gds(out)

    # Map, top row first
    key = {"M1": "M", "MS": "S", "dummy": "."} | {f"T{k}": str(k) for k in range(6)}
    for row in reversed(range(ROWS + 2)):
        print("".join(key[grid[column, row]] for column in range(COLUMNS + 2)))
    width, height = x1 - x0 + 1.2, y1 - y0 + 1.2
    print(f"rendi_core: {width:.1f} x {height:.1f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/rendi_core.gds")
