from draw import (CAPM, M1, M2, M3, M4, VIA2, VIA3, Cell, Mos, cut_array, snap, strip_via, tap_ring,
                  via_point, wire)

UNIT = 22.36
QUARTER = 11.18
EDGE = 11.18
GAP = 2.0
PITCH = UNIT + GAP
RING = 0.29
ARM = 1.0
INSET = 0.195

# slots, top row first: F fixed, S spare dummy, Q quarter unit with two
# dummy fillers, 0 1 2 trim bit; columns 0-2 load xin, 3-6 load xout
PATTERN = [
    "FSFSFFF",
    "F1FF1FF",
    "2F22FF2",
    "FQSFF0F",
    "SFFFQSF",
    "2022FF2",
    "F1FFF1F",
    "SFSFFFS",
]
XIN_COLUMNS = 3

# trim plates drop to met2 through a tab on this side; the rest use the bottom
TAB_SIDE = {("xin", "1"): "left", ("xin", "0"): "right", ("xout", "0"): "left"}

SWITCH_FINGERS = {"0": 2, "1": 4, "2": 8}

# bottom stack heights
BUS_Y = {"trim0": 0.25, "trim1": 1.25, "trim2": 2.25}
SWITCH_Y = 5.79
COLLECTOR_Y = {"xout_trim2": 13.7, "xout_trim1": 14.7, "xin_trim2": 15.7}
EDGE_Y = 17.6
ARRAY_X = 0.14 + EDGE + GAP
ARRAY_Y = EDGE_Y + EDGE + GAP


class Plate:
    """One capm rectangle with the nets of its top (met4) and bottom (met3) plates."""

    def __init__(self, x, y, w, h, top, bottom):
        self.x0, self.y0 = snap(x), snap(y)
        self.x1, self.y1 = snap(x + w), snap(y + h)
        self.top, self.bottom = top, bottom

    @property
    def dummy(self):
        return self.top == "vss"

    def centre(self):
        return snap((self.x0 + self.x1) / 2), snap((self.y0 + self.y1) / 2)

    def arm(self, vertical):
        """Where this plate's met4 arm meets a vertical or a horizontal edge."""
        cx, cy = self.centre()
        return cy if vertical else cx


def facing(a, b):
    """The gap between two plates that face each other across GAP, as
    (x0, y0, x1, y1, vertical), or None."""
    if abs(b.x0 - a.x1 - GAP) < 1e-3 or abs(a.x0 - b.x1 - GAP) < 1e-3:
        left, right = (a, b) if a.x1 < b.x0 else (b, a)
        y0, y1 = max(a.y0, b.y0), min(a.y1, b.y1)
        if y1 - y0 > 1.0:
            return (left.x1, y0, right.x0, y1, True)
    if abs(b.y0 - a.y1 - GAP) < 1e-3 or abs(a.y0 - b.y1 - GAP) < 1e-3:
        low, high = (a, b) if a.y1 < b.y0 else (b, a)
        x0, x1 = max(a.x0, b.x0), min(a.x1, b.x1)
        if x1 - x0 > 1.0:
            return (x0, low.y1, x1, high.y0, False)
    return None


def slot_origin(column, row):
    return snap(ARRAY_X + column * PITCH), snap(ARRAY_Y + row * PITCH)


def floorplan():
    plates = []
    for line, text in enumerate(PATTERN):
        row = len(PATTERN) - 1 - line
        for column, code in enumerate(text):
            pin = "xin" if column < XIN_COLUMNS else "xout"
            x, y = slot_origin(column, row)
            if code == "F":
                plates.append(Plate(x, y, UNIT, UNIT, pin, "vss"))
            elif code == "S":
                plates.append(Plate(x, y, UNIT, UNIT, "vss", "vss"))
            elif code == "Q":
                plates.append(Plate(x, y, QUARTER, QUARTER, pin, "vss"))
                plates.append(Plate(x + QUARTER + GAP, y, UNIT - QUARTER - GAP, QUARTER, "vss", "vss"))
                plates.append(Plate(x, y + QUARTER + GAP, UNIT, UNIT - QUARTER - GAP, "vss", "vss"))
            else:
                plates.append(Plate(x, y, UNIT, UNIT, pin, f"{pin}_trim{code}"))

    # dummy ring of half units, corners a quarter
    columns, rows = len(PATTERN[0]), len(PATTERN)
    left, bottom = ARRAY_X - GAP - EDGE, ARRAY_Y - GAP - EDGE
    right, top = slot_origin(columns, rows)
    for column in range(columns):
        x, _ = slot_origin(column, 0)
        plates.append(Plate(x, bottom, UNIT, EDGE, "vss", "vss"))
        plates.append(Plate(x, top, UNIT, EDGE, "vss", "vss"))
    for row in range(rows):
        _, y = slot_origin(0, row)
        plates.append(Plate(left, y, EDGE, UNIT, "vss", "vss"))
        plates.append(Plate(right, y, EDGE, UNIT, "vss", "vss"))
    for x in (left, right):
        for y in (bottom, top):
            plates.append(Plate(x, y, EDGE, EDGE, "vss", "vss"))
    return plates


def draw(layout):
    cell = Cell(layout, "load_caps")
    plates = floorplan()
    for plate in plates:
        unit(cell, plate)

    gaps = []
    for k, a in enumerate(plates):
        for b in plates[k + 1:]:
            gap = facing(a, b)
            if gap:
                gaps.append((a, b, gap))

    # vss bottom plates joined across their gaps on met3
    for a, b, (x0, y0, x1, y1, _) in gaps:
        if a.bottom == b.bottom == "vss":
            cell.box(M3, x0, y0, x1, y1)
    check_joined(plates, gaps)

    # top plates of one pin joined arm to arm across their gaps
    for a, b, gap in gaps:
        if a.top == b.top and not a.dummy:
            x0, y0, x1, y1, vertical = gap
            low, high = (y0, y1) if vertical else (x0, x1)
            at = a.arm(vertical) if low + 1.0 < a.arm(vertical) < high - 1.0 else b.arm(vertical)
            bridge(cell, a, b, gap, at)

    # straps up through the top ring, from the top row of each region
    straps = {}
    top = max(p.y1 for p in plates) + 2.0
    for pin, column in (("xin", 0), ("xout", len(PATTERN[0]) - 1)):
        x, y = slot_origin(column, len(PATTERN) - 1)
        edge = x + UNIT if pin == "xin" else x
        gap_x = snap(edge + GAP / 2) if pin == "xin" else snap(edge - GAP / 2)
        mid = snap(y + UNIT / 2)
        inner = edge - INSET - ARM / 2 if pin == "xin" else edge + INSET + ARM / 2
        cell.box(M4, min(gap_x, inner), mid - ARM / 2, max(gap_x, inner), mid + ARM / 2)
        wire(cell, M4, [(gap_x, mid), (gap_x, top)], 0.8)
        cell.box(M4, gap_x - 1.0, top - 1.0, gap_x + 1.0, top + 1.0)
        cell.label(M4, pin, gap_x, top)
        straps[pin] = (gap_x, mid)

    # dummy top plates tied down to a vss bridge beside them
    for plate in plates:
        if plate.dummy:
            tie(cell, plate, gaps, straps)

    lanes = drop_trims(cell, plates)
    draw_switches(cell, lanes)
    return cell


def unit(cell, plate):
    """A cap_mim_m3_1 plate like draw.Mim, but with its met4 drawn as a cross
    of 1 um arms. Magic counts met4 over met3 as wiring capacitance even
    where capm lies between them (84 aF/um2), about 40 fF on each 1 pF unit
    under a full met4 sheet, which the capm shields in silicon."""
    x0, y0, x1, y1 = plate.x0, plate.y0, plate.x1, plate.y1
    cx, cy = plate.centre()
    cell.box(CAPM, x0, y0, x1, y1)
    cell.box(M3, x0 - 0.14, y0 - 0.14, x1 + 0.14, y1 + 0.14)
    half = ARM / 2
    cell.box(M4, x0 + INSET, cy - half, x1 - INSET, cy + half)
    cell.box(M4, cx - half, y0 + INSET, cx + half, y1 - INSET)
    cut_array(cell, VIA3, 0.2, 0.2, x0 + 0.3, cy - half + 0.065, x1 - 0.3, cy + half - 0.065)
    for low, high in ((y0 + 0.3, cy - half - 0.2), (cy + half + 0.2, y1 - 0.3)):
        cut_array(cell, VIA3, 0.2, 0.2, cx - half + 0.065, low, cx + half - 0.065, high)


def bridge(cell, a, b, gap, at):
    x0, y0, x1, y1, vertical = gap
    half = ARM / 2
    if vertical:
        cell.box(M4, x0 - INSET - ARM, at - half, x1 + INSET + ARM, at + half)
    else:
        cell.box(M4, at - half, y0 - INSET - ARM, at + half, y1 + INSET + ARM)
    for plate in (a, b):
        edge_run(cell, plate, gap, at)


def edge_run(cell, plate, gap, at):
    """met4 along the plate edge that faces the gap, from at back to the arm."""
    x0, y0, x1, y1, vertical = gap
    arm = plate.arm(vertical)
    if abs(arm - at) < 1e-3:
        return
    half = ARM / 2
    low, high = min(arm, at) - half, max(arm, at) + half
    if vertical:
        x = plate.x1 - INSET - ARM if plate.x1 <= x0 + 1e-3 else plate.x0 + INSET
        cell.box(M4, x, low, x + ARM, high)
    else:
        y = plate.y1 - INSET - ARM if plate.y1 <= y0 + 1e-3 else plate.y0 + INSET
        cell.box(M4, low, y, high, y + ARM)


def check_joined(plates, gaps):
    """Every vss bottom plate must reach the others through the met3 bridges."""
    vss = [p for p in plates if p.bottom == "vss"]
    group = {id(p): id(p) for p in vss}

    def find(key):
        while group[key] != key:
            key = group[key]
        return key

    for a, b, _ in gaps:
        if a.bottom == b.bottom == "vss":
            group[find(id(a))] = find(id(b))
    roots = {find(id(p)) for p in vss}
    if len(roots) != 1:
        raise RuntimeError(f"vss bottom plates fall into {len(roots)} groups")


def tie(cell, plate, gaps, straps):
    """met4 tab from a dummy's arm to a via3 on the vss bridge beside it."""
    choices = []
    for a, b, gap in gaps:
        if plate not in (a, b) or a.bottom != "vss" or b.bottom != "vss":
            continue
        other = b if a is plate else a
        x0, y0, x1, y1, vertical = gap
        low, high = (y0, y1) if vertical else (x0, x1)
        arm = plate.arm(vertical)
        aligned = low + 1.0 < arm < high - 1.0
        at = arm if aligned else snap((low + high) / 2)
        cx, cy = (snap((x0 + x1) / 2), at) if vertical else (at, snap((y0 + y1) / 2))
        if any(abs(cx - sx) < 2.0 and cy > sy - 2.0 for sx, sy in straps.values()):
            continue
        choices.append((not aligned, not other.dummy, cx, cy, gap))
    if not choices:
        raise RuntimeError(f"dummy at {plate.x0}, {plate.y0} has no vss bridge to tie to")
    _, _, cx, cy, gap = min(choices, key=lambda c: c[:4])
    vertical = gap[4]
    cell.box(VIA3, cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)
    half = ARM / 2
    if vertical:
        edge = plate.x1 - INSET - ARM if plate.x1 < cx else plate.x0 + INSET + ARM
        cell.box(M4, min(edge, cx - 0.2), cy - half, max(edge, cx + 0.2), cy + half)
        edge_run(cell, plate, gap, cy)
    else:
        edge = plate.y1 - INSET - ARM if plate.y1 < cy else plate.y0 + INSET + ARM
        cell.box(M4, cx - half, min(edge, cy - 0.2), cx + half, max(edge, cy + 0.2))
        edge_run(cell, plate, gap, cx)


def drop_trims(cell, plates):
    """Trim bottom plates down to met2 lanes. Magic wants via2 0.1 um clear
    of capm, measured from its own via2 outline, so each plate gets a met3
    tab reaching 0.5 um out of its capm with the via2 at the tip."""
    lanes = {}
    for plate in plates:
        if plate.bottom == "vss":
            continue
        pin, bit = plate.top, plate.bottom[-1]
        side = TAB_SIDE.get((pin, bit), "bottom")
        cx, cy = plate.centre()
        if side == "bottom":
            x, y = cx, plate.y0 - 0.3
            cell.box(M3, x - 0.5, plate.y0 - 0.5, x + 0.5, plate.y0)
        elif side == "left":
            x, y = plate.x0 - 0.3, cy
            cell.box(M3, plate.x0 - 0.5, y - 0.5, plate.x0, y + 0.5)
        else:
            x, y = plate.x1 + 0.3, cy
            cell.box(M3, plate.x1, y - 0.5, plate.x1 + 0.5, y + 0.5)
        cell.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        cell.box(M2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        lanes.setdefault(plate.bottom, {}).setdefault(x, []).append(y)

    # one lane a column down to the switch or to the collector
    drops = {}
    for net, columns in lanes.items():
        main = min(columns)
        for x, ys in columns.items():
            end = SWITCH_Y + 2.5 if x == main else COLLECTOR_Y[net]
            wire(cell, M2, [(x, max(ys)), (x, end)], 0.4)
            if len(columns) > 1:
                via_point(cell, x, COLLECTOR_Y[net], M2, M3)
        if len(columns) > 1:
            wire(cell, M3, [(min(columns), COLLECTOR_Y[net]), (max(columns), COLLECTOR_Y[net])], 0.5)
        drops[net] = main
    return drops


def draw_switches(cell, drops):
    ring_left, ring_right = ARRAY_X - GAP - 0.5, max(drops.values()) + 4.0
    ring = (ring_left, SWITCH_Y - 1.0, ring_right, SWITCH_Y + 6.0)
    tap_ring(cell, "p", *ring)
    cell.label(M1, "vss", ring[0] - RING / 2, (ring[1] + ring[3]) / 2)

    gates = {}
    for net, x in sorted(drops.items()):
        bit = net[-1]
        nf = SWITCH_FINGERS[bit]
        width = nf * 0.44 + 0.29
        switch = Mos(cell, "n", snap(x - width / 2), SWITCH_Y, 5.0 * nf, 0.15, nf=nf, gate="bottom")

        # sources up to the ring, drains on a met2 track the lane lands on
        for source in switch.sd[0::2]:
            cell.box(M1, source - 0.115, switch.y1, source + 0.115, ring[3])
        y = SWITCH_Y + 2.5
        for drain in switch.sd[1::2]:
            strip_via(cell, drain, y)
        wire(cell, M2, [(min(switch.sd[1], x), y), (max(switch.sd[-2], x), y)], 0.32)

        x0, y0, x1, y1 = switch.bar("bottom")
        gx, gy = snap((x0 + x1) / 2), snap((y0 + y1) / 2)
        via_point(cell, gx, gy, M1, M2)
        trim = f"trim{bit}"
        wire(cell, M2, [(gx, gy), (gx, BUS_Y[trim])], 0.26)
        via_point(cell, gx, BUS_Y[trim], M2, M3)
        gates.setdefault(trim, []).append(gx)

    for trim, xs in gates.items():
        wire(cell, M3, [(min(xs) - 0.2, BUS_Y[trim]), (max(xs) + 0.2, BUS_Y[trim])], 0.5)
        cell.label(M3, trim, min(xs), BUS_Y[trim])

    # array vss down to the switch ring, clear of the collectors
    for x in (ARRAY_X - GAP / 2, snap(ARRAY_X + XIN_COLUMNS * PITCH - GAP / 2)):
        y = ring[3] + RING / 2
        via_point(cell, x, y, M1, M3)
        cell.box(M3, x - GAP / 2 - 0.14, y - 0.2, x + GAP / 2 + 0.14, EDGE_Y)
