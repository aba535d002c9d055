from draw import (Cell, Mim, Mos, Resistor, LI, LICON, M1, M2, M3, M4, NPC, NSDM, NWELL, POLY, PSDM, TAP,
                  cut_array, snap, tap_strip, via_point, wire)

# drain, gate, source and gate length of every device; a dummy takes the nets
# of the columns beside it
DEVICES = {
    # pmos units and outputs
    "vgs_pdiode": ("vgs_pg", "vgs_pg", "vdd", 4),
    "vgs_pload": ("vgs_x", "vgs_pg", "vdd", 4),
    "vgs_pres": ("vgs_y", "vgs_pg", "vdd", 4),
    "ptat_pdiode": ("ptat_pg", "ptat_pg", "vdd", 4),
    "ptat_pout": ("ptat_g", "ptat_pg", "vdd", 4),
    "copy_pout": ("copy_g", "ptat_pg", "vdd", 4),
    "const_pvgs": ("pwl_g", "vgs_pg", "vdd", 4),
    "const_pptat": ("pwl_g", "ptat_pg", "vdd", 4),
    "pwl_pdiode": ("pwl_g", "pwl_g", "vdd", 4),
    "cap_pptat": ("cap", "ptat_pg", "vdd", 4),
    "cap_ppwl": ("cap", "pwl_g", "vdd", 4),
    "out_vgs": ("iref", "vgs_pg", "vdd", 4),
    "out_ptat": ("iref", "ptat_pg", "vdd", 4),
    "out_pwl": ("iref", "pwl_g", "vdd", 4),
    "slice_vgs": ("islice", "vgs_pg", "vdd", 4),
    "det_vgs": ("ibias_det", "vgs_pg", "vdd", 4),
    "det_ptat": ("ibias_det", "ptat_pg", "vdd", 4),
    "punit_dummy": (None, "vdd", None, 4),
    # pmos start-up, release and switches
    "vgs_su_pull1": ("vgs_su_mid1", "enb", "vdd", 20),
    "vgs_su_pull2": ("vgs_su_mid2", "enb", "vgs_su_mid1", 20),
    "vgs_su_pull3": ("vgs_su", "enb", "vgs_su_mid2", 20),
    "ptat_su_pull": ("ptat_su", "vgs_pg", "vdd", 8),
    "rel_p": ("release", "vgs_pg", "vdd", 4),
    "pwl_hold": ("pwl_g", "release", "vdd", 0.5),
    "vgs_off_p": ("vgs_pg", "en", "vdd", 0.5),
    "ptat_off_p": ("ptat_pg", "en", "vdd", 0.5),
    "inv_en_p": ("enb", "en", "vdd", 0.15),
    # ratio pair, copy mirror and cap
    "ptat_unit": ("ptat_g", "ptat_g", "vss", 4),
    "ptat_ratio": ("ptat_pg", "ptat_g", "ptat_s", 4),
    "ptat_dummy": (None, "vss", None, 4),
    "copy_ndiode": ("copy_g", "copy_g", "vss", 12),
    "copy_nsink": ("pwl_g", "copy_g", "vss", 12),
    "copy_dummy": (None, "vss", None, 12),
    "cap_ndiode": ("cap", "cap", "vss", 4),
    "cap_sink": ("iref", "cap", "vss", 4),
    "cap_dummy": (None, "vss", None, 4),
    # nmos start-up, release, reference and switches
    "vgs_su_sense": ("vgs_su", "vgs_y", "vss", 1),
    "vgs_su_off": ("vgs_su", "enb", "vss", 0.5),
    "vgs_su_kick": ("vgs_pg", "vgs_su", "vss", 20),
    "ptat_su_limit4": ("ptat_su_lim4", "vgs_x", "vss", 20),
    "ptat_su_limit3": ("ptat_su_lim3", "vgs_x", "ptat_su_lim4", 20),
    "ptat_su_limit2": ("ptat_su_lim2", "vgs_x", "ptat_su_lim3", 20),
    "ptat_su_limit1": ("ptat_su_lim", "vgs_x", "ptat_su_lim2", 20),
    "ptat_su_kick": ("ptat_pg", "ptat_su", "ptat_su_lim", 1),
    "ptat_su_off": ("ptat_su", "enb", "vss", 0.5),
    "ptat_su_sense": ("ptat_su", "ptat_g", "vss", 1),
    "rel_off": ("release", "enb", "vss", 0.5),
    "rel_n": ("release", "copy_g", "vss", 12),
    "cap_nsink": ("cap", "vgs_x", "vss", 16),
    "cap_nptat": ("cap", "copy_g", "vss", 12),
    "inv_en_n": ("enb", "en", "vss", 0.15),
    "vgs_drive": ("vgs_pg", "vgs_x", "vss", 16),
    "vgs_ref1": ("vgs_x", "vgs_y", "vgs_st1", 0.15),
    "vgs_ref2": ("vgs_st1", "vgs_y", "vgs_st2", 0.15),
    "vgs_ref3": ("vgs_st2", "vgs_y", "vgs_st3", 0.15),
    "vgs_ref4": ("vgs_st3", "vgs_y", "vgs_st4", 0.15),
    "vgs_ref5": ("vgs_st4", "vgs_y", "vgs_st5", 0.15),
    "vgs_ref6": ("vgs_st5", "vgs_y", "vgs_st6", 0.15),
    "vgs_ref7": ("vgs_st6", "vgs_y", "vgs_st7", 0.15),
    "vgs_ref8": ("vgs_st7", "vgs_y", "vss", 0.15),
    "vgs_off_x": ("vgs_x", "enb", "vss", 0.5),
    "vgs_off_y": ("vgs_y", "enb", "vss", 0.5),
    "ptat_off_n": ("ptat_g", "enb", "vss", 0.5),
    "copy_off": ("copy_g", "enb", "vss", 0.5),
}

CUT = 0.29          # width of a source-drain column
TRACK = 0.65        # met2 track pitch
BUS = 0.4           # met2 track width
LEAD = 0.23         # met1 lead width, as the column strips
EXIT = 0.12         # sideways step of a lead leaving an end column past its gate bar


class Sheet(Cell):
    """The top cell, which also keeps every met1 lead and met2 segment so
    that clashes between nets are caught before DRC and LVS."""

    def __init__(self, layout, name):
        super().__init__(layout, name)
        self.leads = []
        self.segments = []

    def check(self):
        def clash(a, b):
            dx = abs(a[0] - b[0])
            if a[1] < b[2] + 0.14 and b[1] < a[2] + 0.14 and dx < LEAD + 0.14:
                return True
            for p, q in ((a, b), (b, a)):
                if p[4] is not None and q[1] - 0.34 < p[4] < q[2] + 0.34 and dx < 0.2 + LEAD / 2 + 0.14:
                    return True
            return False

        leads = sorted(self.leads)
        for index, a in enumerate(leads):
            for b in leads[index + 1:]:
                if b[0] - a[0] > 0.6:
                    break
                if a[3] != b[3] and clash(a, b):
                    raise ValueError(f"leads of {a[3]} and {b[3]} meet near x {a[0]:.2f}, y {a[1]:.2f}..{a[2]:.2f}")
        for index, (y, x0, x1, net) in enumerate(self.segments):
            for other in self.segments[index + 1:]:
                if abs(other[0] - y) < BUS + 0.14 and other[3] != net and other[1] < x1 + 0.3 and x0 < other[2] + 0.3:
                    raise ValueError(f"tracks of {net} and {other[3]} meet at y {y:.2f}, x {x0:.2f}..{x1:.2f}")


class Frame:
    """Draws in local coordinates, either as they are or turned 180 degrees
    about a centre; the B half of a common-centroid pair is its A half turned."""

    def __init__(self, sheet, centre=None):
        self.sheet = sheet
        self.centre = centre

    def x(self, x):
        return x if self.centre is None else 2 * self.centre[0] - x

    def y(self, y):
        return y if self.centre is None else 2 * self.centre[1] - y

    def box(self, pair, x0, y0, x1, y1):
        return self.sheet.box(pair, self.x(x0), self.y(y0), self.x(x1), self.y(y1))


def lead(frame, net, x, y_from, y_to, via=True):
    """A vertical met1 lead, with a via to met2 at its far end."""
    wire(frame, M1, [(x, y_from), (x, y_to)], LEAD)
    if via:
        via_point(frame, x, y_to, M1, M2)
    ys = sorted((frame.y(y_from), frame.y(y_to)))
    frame.sheet.leads.append((frame.x(x), ys[0], ys[1], net, frame.y(y_to) if via else None))


def segment(sheet, net, y, x0, x1):
    x0, x1 = sorted((x0, x1))
    sheet.box(M2, x0, y - BUS / 2, x1, y + BUS / 2)
    sheet.segments.append((y, x0, x1, net))


def riser(sheet, x, taps):
    """A vertical met3 line with a via to met2 at each y in taps."""
    sheet.box(M3, x - 0.2, min(taps) - 0.2, x + 0.2, max(taps) + 0.2)
    for y in taps:
        via_point(sheet, x, y, M2, M3)


def li_tap(sheet, kind, x0, y0, x1, y1):
    """A tap strip contacted on li alone, so met1 leads can cross it."""
    sheet.box(TAP, x0, y0, x1, y1)
    sheet.box(NSDM if kind == "n" else PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cut_array(sheet, LICON, 0.17, 0.17, x0 + 0.12, y0 + 0.06, x1 - 0.12, y1 - 0.06)
    sheet.box(LI, x0, y0, x1, y1)


def tap_piece(sheet, x0, y0, x1, y1, left=False, right=False, bottom=False, top=False):
    """A p-tap strip over the box; where it meets another strip (the sides
    flagged) its contacts are held clear and the two join on met1."""
    clear = 0.35
    tap_strip(sheet, "p", x0 + clear * left, y0 + clear * bottom, x1 - clear * right, y1 - clear * top)
    sheet.box(PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    sheet.box(M1, x0, y0, x1, y1)


class Island:
    """Fingers of one width in one diffusion, each finger named by its device,
    between columns whose nets are listed. Consecutive fingers of one device
    share a gate bar."""

    def __init__(self, frame, kind, x, y, width, fingers, columns, gate="top", top=False):
        if len(columns) != len(fingers) + 1:
            raise ValueError(f"{fingers}: {len(columns)} columns")
        for index, device in enumerate(fingers):
            drain, _, source, _ = DEVICES[device]
            if drain is not None and sorted((drain, source)) != sorted(columns[index:index + 2]):
                raise ValueError(f"{device} between {columns[index:index + 2]}")
        if top:
            y = y - width       # y is the top edge
        self.frame, self.gate = frame, gate
        self.columns, self.fingers = columns, fingers
        self.y0, self.y1 = snap(y), snap(y + width)
        self.width = width

        runs = []
        for device in fingers:
            if runs and runs[-1][0] == device:
                runs[-1][1] += 1
            else:
                runs.append([device, 1])
        self.x, self.bars = [], []
        left = x
        for device, nf in runs:
            length = DEVICES[device][3]
            mos = Mos(frame, kind, left, y, width * nf, length, nf=nf, gate=gate)
            self.x += mos.sd[:-1]
            self.bars.append((mos.bar(gate), DEVICES[device][1], device))
            left = snap(left + nf * (length + CUT))
            last = mos
        self.x.append(last.sd[-1])
        self.x0, self.x1 = x, last.x1

        # nitride cut between neighbouring bars, which sit closer than its spacing
        for (a, _, _), (b, _, _) in zip(self.bars, self.bars[1:]):
            frame.box(NPC, a[2], a[1] - 0.02, b[0], a[3] + 0.02)

    def join(self, first, last):
        """One gate bar over bars first to last, which share a net."""
        a, b = self.bars[first][0], self.bars[last][0]
        for layer, inset in ((POLY, 0), (LI, 0), (M1, 0.02)):
            self.frame.box(layer, a[0], a[1] + inset, b[2], a[3] - inset)

    def exit(self, k, y_to, via=True):
        """Lead column k to y_to; an end column passes its gate bar one step
        out, an inner one can only leave away from the bars. Returns its x."""
        x, net = self.x[k], self.columns[k]
        up = y_to > self.y1
        towards_bar = up == (self.gate == "top")
        start = self.y1 if up else self.y0
        if towards_bar:
            if k == 0:
                x = min(x - EXIT, self.bars[0][0][0] - 0.14 - LEAD / 2)
            elif k == len(self.columns) - 1:
                x = max(x + EXIT, self.bars[-1][0][2] + 0.14 + LEAD / 2)
            else:
                raise ValueError(f"column {k} of {self.fingers} is closed by its gate bar")
            start = self.y1 - 0.3 if up else self.y0 + 0.3
        lead(self.frame, net, x, start, y_to, via)
        return x

    def tie(self, b, y_to, x=None, via=True):
        """Lead gate bar b to y_to at x (default: its middle). Returns x."""
        box, net, _ = self.bars[b]
        x = (box[0] + box[2]) / 2 if x is None else x
        y = (box[1] + box[3]) / 2
        if not box[0] + LEAD / 2 <= x <= box[2] - LEAD / 2:
            end = box[0] + 0.1 if x < box[0] else box[2] - 0.1
            wire(self.frame, M1, [(end, y), (x, y)], 0.29)
        lead(self.frame, net, x, y, y_to, via)
        return x

    def tie_side(self, b, x_to):
        """A met1 strap from gate bar b sideways to a tap at x_to."""
        box, _, _ = self.bars[b]
        y = (box[1] + box[3]) / 2
        start = box[0] + 0.2 if x_to < box[0] else box[2] - 0.2
        wire(self.frame, M1, [(start, y), (x_to, y)], 0.29)


def implant(frame, kind, islands):
    """One implant over a row of islands, whose gaps are narrower than its spacing."""
    frame.box(PSDM if kind == "p" else NSDM,
              min(i.x0 for i in islands) - 0.125, min(i.y0 for i in islands) - 0.125,
              max(i.x1 for i in islands) + 0.125, max(i.y1 for i in islands) + 0.125)


class Channel:
    """Horizontal met2 tracks counted down from top; each net's segment on a
    track spans the leads and risers that reach it."""

    def __init__(self, sheet, top):
        self.sheet, self.top = sheet, top
        self.spans = {}

    def y(self, track):
        return snap(self.top - track * TRACK)

    def add(self, net, track, x, part=0):
        self.spans.setdefault((net, track, part), []).append(x)

    def column(self, island, k, track, part=0):
        x = island.exit(k, self.y(track))
        self.add(island.columns[k], track, x, part)

    def bar(self, island, b, track, x=None, part=0):
        x = island.tie(b, self.y(track), x)
        self.add(island.bars[b][1], track, x, part)

    def draw(self):
        for (net, track, _), xs in self.spans.items():
            segment(self.sheet, net, self.y(track), min(xs) - 0.2, max(xs) + 0.2)


# pmos array
# Two unit rows (fingers of 4 um, one finger pair of every device in each row)
# and two pairs of output rows are point-symmetric about the centre of the
# array at (0, 0): the B rows are the A rows turned 180 degrees, so every
# device has its centroid at the centre, where the three diodes sit. The
# detector copies have three fingers each, so the middle island of the first
# output rows swaps them between the rows. The first output rows face the
# unit rows across the gate channel; the second face the first across the
# drain channel, with their gates on the far side.
# Keep every pmos finger of the array at 3 to 5 um, one model bin: a finger
# of 5.77 um put ibias_det 10% low.
UNIT_ROW = ["vgs_pres", "ptat_pout", "vgs_pload", "ptat_pdiode", "vgs_pdiode",
            "pwl_pdiode", "const_pvgs", "copy_pout", "const_pptat", "cap_ppwl", "cap_pptat", "cap_ppwl"]
SIDE = ["out_pwl", "out_pwl", "out_ptat"] * 3
OUT_W = {"pd": 3.6425, "det": 3.84, "slice": 4.0, "vgs": 3.825}   # 24 and 12 x 3.6425, 6 x 3.84, 16 x 4, 10 x 3.825 um

U_Y0 = 3.2
O_Y0 = 11.0
O2_Y0 = 18.2
O2_SHIFT = 2.45         # the second rows' offset, which keeps their leads clear of the first rows'
U_BUSES = {"vdd": 2.6, "vgs_pg": 1.95, "ptat_pg": 1.3, "pwl_g": 0.65, "cap": 0.0,
           "vgs_x": -0.65, "vgs_y": -1.3, "ptat_g": -1.95, "copy_g": -2.6}
GATE_BUSES = {"vgs_pg": 8.45, "ptat_pg": 9.1, "pwl_g": 9.75}
OUT_BUSES = {"iref": 15.5, "ibias_det": 16.15, "vdd": 16.8, "islice": 17.45}
GATE2_BUS = 23.4
RING_X, RING_Y = 58.5, 24.2     # inner edges of the n-tap ring
GATE_JUMPERS = {"vgs_pg": 42.6, "ptat_pg": 43.6, "pwl_g": 44.6}
STRAPS = {"iref": -RING_X - 2.1, "ibias_det": -RING_X - 3.3, "islice": -RING_X - 4.5}


def alternate(outer, inner, count):
    return [outer if k % 2 == 0 else inner for k in range(count + 1)]


def unit_row(frame):
    fingers, columns = ["punit_dummy"], ["vdd", "vdd"]
    for device in UNIT_ROW:
        fingers += [device, device]
        columns += [DEVICES[device][0], "vdd"]
    fingers.append("punit_dummy")
    columns.append("vdd")
    width = len(fingers) * (4 + CUT) + CUT
    return Island(frame, "p", -width / 2, U_Y0, 4.0, fingers, columns, gate="top")


def place_row(frame, islands, y, gate, shift=0.0):
    gap = 0.34
    total = sum(len(f) * (4 + CUT) + CUT for _, f, _ in islands) + gap * (len(islands) - 1)
    x = -total / 2 + shift
    row = []
    for key, fingers, columns in islands:
        island = Island(frame, "p", x, y, OUT_W[key], fingers, columns, gate=gate)
        row.append(island)
        x = island.x1 + gap
    implant(frame, "p", row)
    return row


def output_row(frame, det):
    return place_row(frame, [
        ("pd", ["punit_dummy"] + SIDE, ["vdd"] + alternate("vdd", "iref", 9)),
        ("det", [det[0], det[1], det[0]], alternate("vdd", "ibias_det", 3)),
        ("pd", SIDE[::-1] + ["punit_dummy"], alternate("iref", "vdd", 9) + ["vdd"]),
    ], O_Y0, "bottom")


def output_row2(frame):
    return place_row(frame, [
        ("slice", ["punit_dummy"] + ["slice_vgs"] * 4, ["vdd"] + alternate("vdd", "islice", 4)),
        ("vgs", ["out_vgs"] * 5, alternate("vdd", "iref", 5)),
        ("slice", ["slice_vgs"] * 4 + ["punit_dummy"], alternate("vdd", "islice", 4) + ["vdd"]),
    ], O2_Y0, "top", O2_SHIFT)


def pmos_array(sheet):
    for frame, det in ((Frame(sheet), ("det_vgs", "det_ptat")), (Frame(sheet, (0, 0)), ("det_ptat", "det_vgs"))):
        units = unit_row(frame)
        outputs = output_row(frame, det)
        outputs2 = output_row2(frame)

        # unit columns down to the shared channel, stepped aside so that the
        # leads of the A and B rows never meet
        for k, (x, net) in enumerate(zip(units.x, units.columns)):
            y = frame.y(U_BUSES[net])
            wire(frame, M1, [(x, units.y0), (x, units.y0 - 0.35), (x + 1.0, units.y0 - 0.35)], LEAD)
            lead(frame, net, x + 1.0, units.y0 - 0.35, y)

        # gates to the gate channel between the rows, dummies to the ring; an
        # output row's lead keeps clear of the unit row's leads
        taken = []
        for b, (box, net, device) in enumerate(units.bars):
            if device == "punit_dummy":
                units.tie_side(b, -RING_X if box[0] < 0 else RING_X)
            else:
                taken.append(units.tie(b, GATE_BUSES[net], box[0] + 0.6))
        for island in outputs:
            for b, (box, net, device) in enumerate(island.bars):
                if device == "punit_dummy":
                    island.tie_side(b, -RING_X if box[0] < 0 else RING_X)
                    continue
                x = box[2] - 0.6
                while any(abs(x - t) < 0.8 for t in taken):
                    x -= 0.3
                island.tie(b, GATE_BUSES[net], x)
            for k, net in enumerate(island.columns):
                island.exit(k, OUT_BUSES[net])
        for island in outputs2:
            for b, (box, net, device) in enumerate(island.bars):
                if device == "punit_dummy":
                    island.tie_side(b, -RING_X if box[0] < 0 else RING_X)
                else:
                    island.tie(b, GATE2_BUS)
            for k, net in enumerate(island.columns):
                island.exit(k, OUT_BUSES[net])

    for net, y in U_BUSES.items():
        right = {"vdd": RING_X + 0.4, "vgs_x": RING_X + 2.3, "vgs_y": MIM_X - 0.4}.get(net, RING_X - 1)
        segment(sheet, net, y, -RING_X - 0.2, right)
    for y in (U_BUSES["vdd"], OUT_BUSES["vdd"], -OUT_BUSES["vdd"]):
        via_point(sheet, -RING_X - 0.145, y, M1, M2)
        via_point(sheet, RING_X + 0.145, y, M1, M2)
    for net, y in GATE_BUSES.items():
        segment(sheet, net, y, -RING_X + 1, RING_X - 1)
        segment(sheet, net, -y, -RING_X + 1, RING_X - 1)
        taps = [y, U_BUSES[net], -y] + ([GATE2_BUS, -GATE2_BUS] if net == "vgs_pg" else [])
        riser(sheet, GATE_JUMPERS[net], taps)
    segment(sheet, "vgs_pg", GATE2_BUS, -RING_X + 1, RING_X - 1)
    segment(sheet, "vgs_pg", -GATE2_BUS, -RING_X + 1, RING_X - 1)
    segment(sheet, "vdd", OUT_BUSES["vdd"], -RING_X - 0.4, RING_X + 0.4)
    segment(sheet, "vdd", -OUT_BUSES["vdd"], -RING_X - 0.4, RING_X + 0.4)
    for net in ("iref", "ibias_det", "islice"):
        y = OUT_BUSES[net]
        segment(sheet, net, y, STRAPS[net] - 0.3, RING_X - 1)
        segment(sheet, net, -y, STRAPS[net] - 0.3, RING_X - 1)
        sheet.box(M3, STRAPS[net] - 0.4, -y - 0.6, STRAPS[net] + 0.4, y + 0.6)
        for end in (y, -y):
            via_point(sheet, STRAPS[net], end, M2, M3)
        sheet.label(M3, net, STRAPS[net], 0)

    # n-tap ring; its bottom side parts the array from the start-up row below
    tap_strip(sheet, "n", -RING_X - 0.29, RING_Y, RING_X + 0.29, RING_Y + 0.29)
    tap_strip(sheet, "n", -RING_X - 0.29, -RING_Y - 0.29, RING_X + 0.29, -RING_Y)
    for x in (-RING_X - 0.29, RING_X):
        tap_strip(sheet, "n", x, -RING_Y, x + 0.29, RING_Y)
    li_tap(sheet, "n", -RING_X, -0.145, RING_X, 0.145)
    sheet.label(M1, "vdd", 0, RING_Y + 0.145)


# start-up row
# The pmos start-up devices sit in the well under the array with their gate
# bars facing down, the nmos ones right below with their bars facing up, so
# vgs_su and ptat_su close on short leads through one channel.
DROP = 5.3              # the rows below sit this much lower than under a one-row output array
MP_Y0 = -25.0 - DROP    # bottom of the pmos start-up diffusions
NM_TOP = -30.6 - DROP   # top of the nmos start-up diffusions
START = -26.2 - DROP    # first track of the start-up channel
TAP_A = -35.2 - DROP    # top of the p-tap under the start-up row
WELL_BOTTOM = -25.7 - DROP
LEFT = -RING_X - 0.5           # left end of the p-taps


def startup_rows(sheet):
    frame = Frame(sheet)
    strip = -RING_Y - 0.1
    channel = Channel(sheet, START)
    tap = TAP_A - 0.1

    def place(kind, x, width, fingers, columns):
        if kind == "p":
            island = Island(frame, "p", x, MP_Y0, width, fingers, columns, gate="bottom")
        else:
            island = Island(frame, "n", x, NM_TOP, width, fingers, columns, gate="top", top=True)
        return island

    # pmos: the series pull-up, the ptat pull-up, the release source, the
    # hold switch, the disable clamps and the enable inverter
    pull = place("p", -48.2, 0.5, ["vgs_su_pull3", "vgs_su_pull2", "vgs_su_pull1"],
                 ["vgs_su", "vgs_su_mid2", "vgs_su_mid1", "vdd"])
    pull.join(0, 2)
    ptat_pull = place("p", 13.46, 0.5, ["ptat_su_pull"], ["vdd", "ptat_su"])
    rel_p = place("p", 23.2, 4.0, ["rel_p", "rel_p"], ["release", "vdd", "release"])
    hold = place("p", 32.6, 0.5, ["pwl_hold"], ["vdd", "pwl_g"])
    clamps_p = place("p", 41.0, 0.5, ["vgs_off_p", "ptat_off_p"], ["vgs_pg", "vdd", "ptat_pg"])
    inv_p = place("p", 38.0, 1.0, ["inv_en_p"], ["vdd", "enb"])

    # nmos, left to right under them
    x = -48.6
    gap = 0.5
    nmos = []
    for width, fingers, columns, at in (
            (4.0, ["vgs_su_sense"], ["vss", "vgs_su"], None),
            (0.5, ["vgs_su_off", "vgs_su_kick"], ["vgs_su", "vss", "vgs_pg"], None),
            (0.5, ["ptat_su_limit2", "ptat_su_limit1", "ptat_su_kick"], ["ptat_su_lim3", "ptat_su_lim2", "ptat_su_lim", "ptat_pg"], None),
            (0.5, ["ptat_su_off"], ["ptat_su", "vss"], None),
            (4.0, ["ptat_su_sense"], ["vss", "ptat_su"], None),
            (1.5, ["rel_n"], ["vss", "release"], None),
            (0.5, ["rel_off"], ["release", "vss"], None),
            (0.5, ["inv_en_n"], ["vss", "enb"], inv_p.x0),
            (0.5, ["vgs_drive"], ["vgs_pg", "vss"], None),
            (0.42, [f"vgs_ref{k}" for k in range(1, 9)],
             ["vgs_x"] + [f"vgs_st{k}" for k in range(1, 8)] + ["vss"], None)):
        island = place("n", at if at is not None else x, width, fingers, columns)
        nmos.append(island)
        x = island.x1 + gap
    sense_v, kick_v, limit, off_p, sense_p, rel_n, rel_off, inv_n, drive, ref = nmos
    limit.join(0, 1)
    ref.join(0, 7)
    clamps_p.join(0, 1)
    implant(frame, "p", [pull, ptat_pull, rel_p, hold, clamps_p, inv_p])
    implant(frame, "n", nmos)

    # supplies
    for island in (pull, ptat_pull, rel_p, hold, clamps_p, inv_p):
        for k, net in enumerate(island.columns):
            if net == "vdd":
                island.exit(k, strip, via=False)
    for island in nmos:
        for k, net in enumerate(island.columns):
            if net == "vss":
                island.exit(k, tap, via=False)

    # tracks, top to bottom:
    # 0 vgs_su, ptat_su, release   1 enb   2 vgs_pg
    # 3 vgs_y, vgs_x, ptat_g, copy_g, vgs_x   4 ptat_pg, vgs_y   5 pwl_g, en
    channel.column(pull, 0, 0)
    channel.column(sense_v, 1, 0)
    channel.column(kick_v, 0, 0)
    channel.bar(kick_v, 1, 0, -44.6)
    channel.bar(limit, 2, 0)
    channel.column(limit, 0, 0)
    channel.add("ptat_su_lim3", 0, LIMIT_RISER)
    channel.column(off_p, 0, 0)
    channel.column(sense_p, 1, 0)
    channel.column(ptat_pull, 1, 0)
    channel.column(rel_p, 0, 0)
    channel.column(rel_p, 2, 0)
    channel.column(rel_off, 0, 0)
    channel.column(rel_n, 1, 0)
    channel.bar(hold, 0, 0)

    channel.bar(pull, 0, 1, -40.0)
    channel.bar(kick_v, 0, 1)
    channel.bar(off_p, 0, 1)
    channel.bar(rel_off, 0, 1)
    channel.column(inv_p, 1, 1)
    channel.column(inv_n, 1, 1)

    channel.column(kick_v, 2, 2)
    channel.bar(ptat_pull, 0, 2, 14.5)
    channel.bar(rel_p, 0, 2, 24.0)
    channel.column(clamps_p, 0, 2)
    channel.column(drive, 0, 2)

    channel.bar(sense_v, 0, 3)
    channel.bar(limit, 0, 3)
    channel.bar(sense_p, 0, 3)
    channel.bar(rel_n, 0, 3)
    channel.bar(drive, 0, 3, part=1)
    channel.column(ref, 0, 3, part=1)

    channel.column(limit, 3, 4)
    channel.column(clamps_p, 2, 4)
    channel.bar(ref, 0, 4, (ref.bars[0][0][0] + ref.bars[-1][0][2]) / 2 + 0.5, part=1)

    channel.column(hold, 1, 5)
    channel.bar(clamps_p, 0, 5)
    channel.bar(inv_p, 0, 5, inv_p.x0 - 0.3)
    channel.bar(inv_n, 0, 5, inv_p.x0 - 0.3)

    # nets from the array's channel
    for net, x, track, part in (("vgs_y", -47.5, 3, 0), ("vgs_x", -10.0, 3, 0), ("vgs_pg", 5.0, 2, 0),
                                ("ptat_g", 20.1, 3, 0), ("copy_g", COPY_RISERS["copy_g"], 3, 0), ("ptat_pg", 25.0, 4, 0),
                                ("pwl_g", 32.3, 5, 0), ("vgs_x", 40.0, 3, 1), ("vgs_y", 47.0, 4, 1)):
        riser(sheet, x, [U_BUSES[net], channel.y(track)])
        channel.add(net, track, x, part)
    channel.add("en", 5, RING_X)
    channel.draw()
    sheet.label(M2, "en", RING_X, channel.y(5))

    sheet.box(NWELL, -RING_X - 0.5, WELL_BOTTOM, RING_X + 0.5, RING_Y + 0.5)
    tap_piece(sheet, LEFT, TAP_A - 0.29, RES_TAP_X[0], TAP_A, right=True)
    return channel


# ratio pair
# One row of fingers of 8 um: eight ratio fingers, the two unit fingers in the
# middle, eight ratio fingers, with dummies at the ends and on both sides of
# the unit, whose sources differ from the ratio devices'.
PTAT_TOP = -37.2 - DROP
PTAT_G = -36.1 - DROP       # gate track over the row
PTAT_TRACKS = {"ptat_g": -45.95 - DROP, "ptat_pg": -46.6 - DROP, "ptat_s": -47.25 - DROP}
TAP_B = -47.9 - DROP


def ptat_row(sheet):
    frame = Frame(sheet)
    ratio = ["ptat_ratio"] * 8
    fingers = ["ptat_dummy"] + ratio + ["ptat_dummy", "ptat_unit", "ptat_unit", "ptat_dummy"] + ratio + ["ptat_dummy"]
    pairs = ["ptat_pg", "ptat_s"] * 4
    columns = ["vss", "ptat_s"] + pairs + ["vss", "ptat_g", "vss", "ptat_s"] + pairs + ["vss"]
    width = len(fingers) * (4 + CUT) + CUT
    row = Island(frame, "n", -width / 2, PTAT_TOP, 8.0, fingers, columns, gate="top", top=True)

    for b, (box, net, device) in enumerate(row.bars):
        if device == "ptat_dummy":
            row.tie(b, TAP_A - 0.1, via=False)
        else:
            row.tie(b, PTAT_G)
    for k, net in enumerate(row.columns):
        if net == "vss":
            row.exit(k, TAP_B - 0.1, via=False)
        else:
            row.exit(k, PTAT_TRACKS[net])

    segment(sheet, "ptat_g", PTAT_G, row.x0, row.x1)
    for net, y in PTAT_TRACKS.items():
        segment(sheet, net, y, row.x0, RES_X[0] if net == "ptat_s" else row.x1)
    riser(sheet, 20.1, [U_BUSES["ptat_g"], START - 3 * TRACK, PTAT_G, PTAT_TRACKS["ptat_g"]])
    riser(sheet, 25.0, [U_BUSES["ptat_pg"], START - 4 * TRACK, PTAT_TRACKS["ptat_pg"]])
    tap_piece(sheet, LEFT, TAP_B - 0.29, RES_TAP_X[0], TAP_B, right=True)
    for x in (LEFT, -LEFT - 0.29):
        tap_piece(sheet, x, TAP_B, x + 0.29, TAP_A - 0.29, bottom=True, top=True)


# copy mirror
# Two rows about a centre, sink fingers of 3.1 um and diode fingers of 3 um in
# islands of their own; the lower row is the upper one turned, so the diode's
# two fingers sit at opposite corners and the three sinks around them share
# its centroid.
COPY_X0 = -50.5
COPY_GAP = 0.34
COPY_X1 = COPY_X0 + 4 * 12.29 + CUT + COPY_GAP + 2 * 12.29 + CUT
COPY_Y1 = -50.1 - DROP          # top of the upper row
COPY_CENTRE = ((COPY_X0 + COPY_X1) / 2, -54.2 - DROP)
COPY_RISERS = {"pwl_g": COPY_X1 - 1.4, "copy_g": COPY_X1 - 0.6}
COPY_TRACKS = {"pwl_g": -48.85 - DROP, "copy_g": -49.5 - DROP}
COPY_SIDE = 38.17               # tap strips this far either side of the centre


def copy_rows(sheet):
    cx, cy = COPY_CENTRE
    for frame in (Frame(sheet), Frame(sheet, COPY_CENTRE)):
        sinks = Island(frame, "n", COPY_X0, COPY_Y1, 3.1, ["copy_dummy", "copy_nsink", "copy_nsink", "copy_nsink"],
                       ["vss", "pwl_g", "vss", "pwl_g", "vss"], gate="bottom", top=True)
        diode = Island(frame, "n", sinks.x1 + COPY_GAP, COPY_Y1, 3.0, ["copy_ndiode", "copy_dummy"],
                       ["vss", "copy_g", "vss"], gate="bottom", top=True)
        implant(frame, "n", [sinks, diode])
        diode.tie(0, cy)
        sinks.tie(1, cy)
        sinks.tie_side(0, cx - COPY_SIDE)
        diode.tie_side(1, cx + COPY_SIDE)
        for island in (sinks, diode):
            for k, net in enumerate(island.columns):
                if net == "vss":
                    island.exit(k, TAP_B - 0.1, via=False)
                else:
                    island.exit(k, COPY_TRACKS[net])
    segment(sheet, "copy_g", cy, COPY_X0, COPY_X1)
    for net, y in COPY_TRACKS.items():
        segment(sheet, net, y, COPY_X0, COPY_X1)
        segment(sheet, net, 2 * cy - y, COPY_X0, COPY_X1)
    riser(sheet, COPY_RISERS["pwl_g"], [U_BUSES["pwl_g"], COPY_TRACKS["pwl_g"], 2 * cy - COPY_TRACKS["pwl_g"]])
    riser(sheet, COPY_RISERS["copy_g"], [START - 3 * TRACK, COPY_TRACKS["copy_g"], cy, 2 * cy - COPY_TRACKS["copy_g"]])
    for x in (cx - COPY_SIDE, cx + COPY_SIDE):
        tap_piece(sheet, x - 0.145, TAP_C, x + 0.145, TAP_B - 0.29, bottom=True, top=True)


# disable clamps beside the copy mirror
CLAMP_TOP = -50.6 - DROP
CLAMP_ENB = -49.4 - DROP
CLAMP_TRACKS = {"vgs_x": -52.0 - DROP, "vgs_y": -52.65 - DROP, "ptat_g": -53.3 - DROP, "copy_g": -53.95 - DROP}
TAP_C = 2 * COPY_CENTRE[1] - TAP_B + 0.29       # top of the bottom p-tap


def clamps(sheet):
    frame = Frame(sheet)
    pair_x = Island(frame, "n", 30.0, CLAMP_TOP, 0.5, ["vgs_off_x", "vgs_off_y"], ["vgs_x", "vss", "vgs_y"],
                    gate="top", top=True)
    pair_n = Island(frame, "n", 33.0, CLAMP_TOP, 0.5, ["ptat_off_n", "copy_off"], ["ptat_g", "vss", "copy_g"],
                    gate="top", top=True)
    implant(frame, "n", [pair_x, pair_n])
    for island in (pair_x, pair_n):
        island.join(0, 1)
        island.tie(0, CLAMP_ENB)
        for k, net in enumerate(island.columns):
            if net == "vss":
                island.exit(k, TAP_C - 0.1, via=False)
            else:
                island.exit(k, CLAMP_TRACKS[net])
    segment(sheet, "enb", CLAMP_ENB, pair_x.x0, 36.2)
    riser(sheet, 36.0, [START - TRACK, CLAMP_ENB])
    for net, x in (("vgs_x", 40.0), ("vgs_y", 47.0), ("ptat_g", 28.5), ("copy_g", 29.3)):
        column = pair_x if net.startswith("vgs") else pair_n
        x_column = column.x[column.columns.index(net)]
        segment(sheet, net, CLAMP_TRACKS[net], min(x, x_column) - 0.2, max(x, x_column) + 0.2)
        riser(sheet, x, [U_BUSES[net], CLAMP_TRACKS[net]])


# cap
# Under the copy mirror, two rows about a centre in the same way: three sink
# fingers and the diode finger, each row with a dummy at either end, so the
# diode and the sinks share a centroid. The two sinks that set the cap level
# stand alone: the one that copies the vgs loop's drive device right of the
# rows, the one on copy_g under the bottom tap.
CAP_TAP = TAP_C - 0.29                  # bottom of the p-tap shared with the copy mirror
CAP_TRACKS = {"iref": CAP_TAP - 0.95, "cap": CAP_TAP - 1.6}
CAP_Y1 = CAP_TAP - 2.2                  # top of the upper row
CAP_X0 = COPY_X0
CAP_GAP = 0.34
CAP_X1 = CAP_X0 + 4 * 4.29 + CUT + CAP_GAP + 2 * 4.29 + CUT
CAP_CENTRE = ((CAP_X0 + CAP_X1) / 2, CAP_Y1 - 4.1)
CAP_SIDE = (CAP_X1 - CAP_X0) / 2 + 1.18
TAP_D = 2 * CAP_CENTRE[1] - CAP_TAP     # top of the bottom p-tap
NSINK_X = 38.0
NPTAT_X = -20.0
NPTAT_CAP = TAP_D - 0.29 - 0.95       # cap track over the ptat sink
NPTAT_TOP = TAP_D - 0.29 - 2.2
NPTAT_G = NPTAT_TOP - 2.1 - 1.0       # its copy_g track
TAP_E = NPTAT_G - 0.8                 # top of the last p-tap
LIMIT_X = -21.0
LIMIT_RISER = -22.6
LIMIT_TRACK = CAP_TAP - 0.4
CAP_RISER = CAP_X1 - 1.0
VGS_X_RISER = 40.0


def cap_rows(sheet):
    cx, cy = CAP_CENTRE
    for frame in (Frame(sheet), Frame(sheet, CAP_CENTRE)):
        sinks = Island(frame, "n", CAP_X0, CAP_Y1, 1.02, ["cap_dummy", "cap_sink", "cap_sink", "cap_sink"],
                       ["vss", "vss", "iref", "vss", "iref"], gate="bottom", top=True)
        diode = Island(frame, "n", sinks.x1 + CAP_GAP, CAP_Y1, 1.121, ["cap_ndiode", "cap_dummy"],
                       ["cap", "vss", "vss"], gate="bottom", top=True)
        implant(frame, "n", [sinks, diode])
        sinks.tie(1, cy)
        diode.tie(0, cy)
        sinks.tie_side(0, cx - CAP_SIDE)
        diode.tie_side(1, cx + CAP_SIDE)
        for island in (sinks, diode):
            for k, net in enumerate(island.columns):
                if net == "vss":
                    island.exit(k, CAP_TAP + 0.1, via=False)
                else:
                    island.exit(k, CAP_TRACKS[net])

    # the level sink, gate down to a track fed from the vgs_x riser
    frame = Frame(sheet)
    nsink = Island(frame, "n", NSINK_X, CAP_Y1, 0.42, ["cap_nsink"], ["vss", "cap"], gate="bottom", top=True)
    nsink.exit(0, CAP_TAP + 0.1, via=False)
    x_cap = nsink.exit(1, CAP_TRACKS["cap"])
    gate_y = cy
    x_gate = nsink.tie(0, gate_y)
    segment(sheet, "vgs_x", gate_y, min(x_gate, VGS_X_RISER) - 0.2, max(x_gate, VGS_X_RISER) + 0.2)
    riser(sheet, VGS_X_RISER, [CLAMP_TRACKS["vgs_x"], gate_y])

    # the far half of the ptat kick limiter, in series under the near half in the start-up row
    far = Island(frame, "n", LIMIT_X, CAP_Y1, 0.5, ["ptat_su_limit3", "ptat_su_limit4"],
                 ["ptat_su_lim3", "ptat_su_lim4", "vss"], gate="bottom", top=True)
    far.join(0, 1)
    x_far = far.exit(0, LIMIT_TRACK)
    far.exit(2, CAP_TAP + 0.1, via=False)
    x_bar = far.tie(0, gate_y)
    segment(sheet, "ptat_su_lim3", LIMIT_TRACK, min(x_far, LIMIT_RISER) - 0.2, max(x_far, LIMIT_RISER) + 0.2)
    riser(sheet, LIMIT_RISER, [START, LIMIT_TRACK])
    segment(sheet, "vgs_x", gate_y, x_bar - 0.2, x_gate + 0.2)

    segment(sheet, "cap", cy, CAP_X0, CAP_X1)
    strap = STRAPS["iref"]
    for net, y in CAP_TRACKS.items():
        start = strap - 0.3 if net == "iref" else CAP_X0
        end = max(CAP_X1, x_cap + 0.2) if net == "cap" else CAP_X1
        segment(sheet, net, y, start, end)
        segment(sheet, net, 2 * cy - y, start, CAP_X1)
    lows = [CAP_TRACKS["iref"], 2 * cy - CAP_TRACKS["iref"]]
    riser(sheet, strap, [-OUT_BUSES["iref"]] + lows)
    riser(sheet, CAP_RISER, [U_BUSES["cap"], CAP_TRACKS["cap"], cy, 2 * cy - CAP_TRACKS["cap"]])
    for x in (cx - CAP_SIDE, cx + CAP_SIDE):
        tap_piece(sheet, x - 0.145, TAP_D, x + 0.145, CAP_TAP, bottom=True, top=True)
    tap_piece(sheet, LEFT, TAP_D - 0.29, RES_TAP_X[1] + 0.29, TAP_D)

    # the ptat share of the cap level, under the bottom tap, gate on a copy_g track from the copy riser
    frame = Frame(sheet)
    nptat = Island(frame, "n", NPTAT_X, NPTAT_TOP, 2.1, ["cap_nptat", "cap_nptat"], ["vss", "cap", "vss"],
                   gate="bottom", top=True)
    nptat.exit(0, TAP_D - 0.39, via=False)
    nptat.exit(2, TAP_D - 0.39, via=False)
    x_drain = nptat.exit(1, NPTAT_CAP)
    x_gate = nptat.tie(0, NPTAT_G)
    segment(sheet, "cap", NPTAT_CAP, CAP_RISER - 0.2, x_drain + 0.2)
    riser(sheet, CAP_RISER, [2 * cy - CAP_TRACKS["cap"], NPTAT_CAP])
    segment(sheet, "copy_g", NPTAT_G, x_gate - 0.2, COPY_RISERS["copy_g"] + 0.2)
    riser(sheet, COPY_RISERS["copy_g"], [2 * COPY_CENTRE[1] - COPY_TRACKS["copy_g"], NPTAT_G])
    tap_piece(sheet, LEFT, TAP_E - 0.29, RES_TAP_X[1] + 0.29, TAP_E)
    for x in (LEFT, RES_TAP_X[1]):
        tap_piece(sheet, x, TAP_E, x + 0.29, TAP_D - 0.29, bottom=True, top=True)

# resistors
# Bars of 50 um (ptat_r, three, and vgs_r, eleven) side by side, joined
# alternately at the bottom and the top. The top of the array lies under the
# capacitor's bottom plate, which is vgs_y.
RES_X = [RING_X + 5.0 + 2.2 * k for k in range(14)]
RES_TAP_X = (RES_X[0] - 2.19, RES_X[-1] + 1.6)     # left edges of the side p-taps
RES_BOTTOM = -57.4
RES_TAP_TOP = -4.0
RES_VGS_Y = -6.5            # met2 from the top of vgs_r to the array's vgs_y bus
MIM_X, MIM_Y = RING_X + 4.2, -13.4


def resistors(sheet):
    bars = [Resistor(sheet, x, RES_BOTTOM, 0.69, 50.0) for x in RES_X[:3]]
    bars += [Resistor(sheet, x, RES_BOTTOM, 0.35, 50.0) for x in RES_X[3:]]
    for group, end in ((bars[:3], 1), (bars[3:], 0)):
        for a, b in zip(group, group[1:]):
            wire(sheet, M1, [a.ends[end], b.ends[end]], 0.3)
            end = 1 - end

    # ptat_s in at the bottom of the first bar, vgs_y at the top of the fourth;
    # both leave for vss at the top
    x, y = bars[0].ends[0]
    wire(sheet, M2, [(x, PTAT_TRACKS["ptat_s"]), (x, y)], 0.4)
    via_point(sheet, x, y, M1, M2)
    x, y = bars[3].ends[1]
    via_point(sheet, x, y, M1, M2)
    bend = MIM_X - 0.8
    wire(sheet, M2, [(x, y), (x, RES_VGS_Y), (bend, RES_VGS_Y), (bend, U_BUSES["vgs_y"])], 0.4)
    x, y = bars[2].ends[1]
    wire(sheet, M1, [(x, y), (x, RES_TAP_TOP - 0.1)], 0.3)
    x, y = bars[-1].ends[0]
    wire(sheet, M1, [(x, y), (x, TAP_C - 0.1)], 0.3)

    left, right = RES_TAP_X
    tap_piece(sheet, left, TAP_C, left + 0.29, RES_TAP_TOP - 0.29, bottom=True, top=True)
    tap_piece(sheet, right, TAP_C, right + 0.29, RES_TAP_TOP - 0.29, bottom=True, top=True)
    tap_piece(sheet, left, RES_TAP_TOP - 0.29, right + 0.29, RES_TAP_TOP)
    tap_piece(sheet, LEFT, TAP_C - 0.29, right + 0.29, TAP_C)
    sheet.label(M1, "vss", 0, TAP_C - 0.145)


# miller capacitor
def capacitor(sheet):
    cap = Mim(sheet, MIM_X, MIM_Y, 31.6, 31.6)
    # bottom plate: vgs_y, out to the array's bus on a tab, since via2 must
    # keep clear of capm
    y = U_BUSES["vgs_y"]
    sheet.box(M3, MIM_X - 1.1, y - 0.3, MIM_X, y + 0.3)
    via_point(sheet, MIM_X - 0.8, y, M2, M3)
    # top plate: vgs_x, out on met4 to a via stack beside the plate
    y = U_BUSES["vgs_x"]
    sheet.box(M4, RING_X + 1.7, y - 0.3, cap.top[0] + 1.0, y + 0.3)
    via_point(sheet, RING_X + 1.9, y, M2, M4, size=0.5)


def draw(layout):
    sheet = Sheet(layout, "bias_pwl")
    pmos_array(sheet)
    startup_rows(sheet)
    ptat_row(sheet)
    copy_rows(sheet)
    cap_rows(sheet)
    clamps(sheet)
    resistors(sheet)
    capacitor(sheet)
    sheet.check()
    return sheet
