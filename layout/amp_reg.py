from draw import (BAR, DIFF, GATE_GAP, LI, LICON, M1, M2, M3, M4, MCON, NPC, NSDM, NWELL, POLY, PSDM, SD_LEN, Cell,
                  Mim, Mos, Resistor, cut_array, diff_contacts, gate_bar, snap, strip_via, tap_strip, via_point, wire)

# Floorplan. The two MIMs stand in a column at the left over the resistor
# field. The transistors are to the right: nmos rows at the bottom (steering
# pair, reference and tail, sinks), the vdd well above them, and the two
# follower wells at the top. Runs between rows are vertical on met3 and
# horizontal on met2, and the MIM top plates reach the followers on met4.

# resistor field, one bar a column, bodies from FIELD_Y up
FIELD_X = 0.8
FIELD_Y = 6.0
BAR_PITCH = 1.0
RES_W = 0.35
GATE_BIAS = (9, 55.555)
DET_L = 63.635
REP_L = 63.48
REF_DROP_L = 38.0

# detector and replica drops interleaved in groups of replica, detector,
# replica; the spare replica bar sits in the middle so both share a centroid
DROP_PATTERN = "RDR" * 5 + "R" + "RDR" * 6

# jumper tracks beyond the heads, det on met1 next to the bars, rep on met2
DET_TRACK = 2.8
REP_TRACK = 3.6
TRACK_W = 0.3

# met2 runs above the field carrying its upper ends to the right
RUN_Y = {"hold": 74.0, "replica": 74.6, "gate_ret": 75.2}

# capacitors, capm corner and side
COUPLE = (2.5, 1.0, 27.4)
HOLD = (0.5, 30.0, 44.0)

# met3 spines left of the nmos rows and right of them, and the port straps
LEFT_SPINE = {"level": 46.2, "shift": 47.0, "ref_drain": 47.8, "iref": 48.6}
RIGHT_SPINE = {"pull": 73.4, "enb": 74.2, "gate_ret": 75.0, "vss": 77.6, "tail": 78.4, "vdd": 79.2}
STRAP = {"iref": 80.2, "ibias_det": 81.0, "icore": 81.8, "en": 82.6}
SPINE_W = 0.3
STRAP_W = 0.4
TOP_EDGE = 75.6

# transistor rows
ROW_X = 49.0
TAP_Y = {"bottom": 0.3, "pair": 13.0, "reference": 26.0, "sinks": 35.6}
TAP_H = 0.4
TAP_X1 = 78.0
PAIR_Y = 1.8
PAIR_FINGER = 10.0
PAIR_UNITS = "ABBAABBAABBAABBA"
PAIR_TRACK = {"tail": 2.8, "icore": 6.8, "vdd": 10.8}
REF_Y = 14.6
REF_FINGER = 10.0
REF_DRAINS = ["ref_drain", "tail", "tail", "ref_drain"]
REF_TRACK = {"ref_drain": 16.6, "tail": 20.6}
SINK_Y = 27.4
SINKS = ["level", "shift", "shift", "level"]
SINK_GATE_X = 57.3
SINK_VSS_X = 66.3
UNIT_PITCH = 2.0
DET_X = 67.2
LOGIC_X = 75.6
LOGIC_Y = {"inv": 15.0, "off_ref": 17.0, "off_det": 22.2}

# vdd well, pull units (hold and replica interleaved) and their bias
WELL = (48.7, 37.0, 77.3, 57.0)
NTAP_Y = (37.4, 56.2)
PULL_X = 50.0
PULL_Y = 38.6
PULLS = ["hold", "replica", "replica", "hold", "hold", "replica", "replica", "hold"]
VDD_LINE_X = 49.4
PULL_GATE_X = 54.3
DRAIN_LINE = {"hold": 59.6, "replica": 60.4}
DIODE = (62.0, 38.6)
OFF_PULL = (67.2, 39.5)
INV_P = (69.5, 39.0)
RET_UP = (75.6, 39.5)
PRESET = (62.0, 48.0)

# follower wells, mirrored about x = 60
FOLLOW_Y = 59.8
FOLLOW_X = {"hold": 56.31, "replica": 60.82}
FOLLOW_TAP_X = {"hold": 55.4, "replica": 64.31}
FOLLOW_WELL = {"hold": (55.22, 59.36), "replica": (60.64, 64.78)}
FOLLOW_SOURCE_Y = 60.8
FOLLOW_DRAIN_Y = 62.8
FOLLOW_DRAIN_X = {"hold": 58.4, "replica": 61.6}
FOLLOW_PTAP = (55.0, 67.0, 65.0, 67.4)
SWITCH_Y = 68.0
SWITCH_X = {"hold": 57.0, "replica": 62.0}
RET_RUN_Y = 70.6

# gate_ret inverter, drains in one column: the pfet at the top of the vdd
# well, the nfet under the follower p-tap
RET_INV_P = (70.0, 55.2)
RET_INV_N = (70.85, 65.6)

# gate_ret latch below the inverter nfet, its gate bar under the ret_b column
RET_LATCH = (71.07, 62.0)

# gate_ret sink above the upper runs, two rows of three long gates with the
# tap over them
RET_DOWN_Y = 75.6
RET_DOWN_L = 20.0
RET_DOWN_TAP_Y = 77.8

# met4 from the plates: gate along the bottom, hold across the middle
GATE_RUN = (27.1, 67.5)
HOLD_RUN_Y = 56.5
VSS_STRAP = (72.6, 73.4)


def bar_x(index):
    return FIELD_X + index * BAR_PITCH


def stack(cell, x, y, bottom, top, size=0.4):
    # a met3 landing passed through must meet the 0.24 um2 area of met3.6
    if bottom in (M1, M2) and top == M4:
        size = max(size, 0.5)
    via_point(cell, x, y, bottom, top, size)


def hline(cell, layer, x0, x1, y, width=0.3):
    wire(cell, layer, [(x0, y), (x1, y)], width)


def vline(cell, layer, x, y0, y1, width=0.3):
    wire(cell, layer, [(x, y0), (x, y1)], width)


class Fingers:
    """Fingers on one diffusion at the pitch of draw.Mos, each finger with its
    gate run to the top or the bottom bar. Both bars sit clear of the end caps
    of the other side's fingers."""

    def __init__(self, cell, kind, x, y, finger_w, l, sides):
        pitch = l + SD_LEN
        self.x0, self.y0 = x, y
        self.x1 = snap(x + len(sides) * pitch + SD_LEN)
        self.y1 = snap(y + finger_w)
        self.sd = [snap(x + SD_LEN / 2 + k * pitch) for k in range(len(sides) + 1)]
        gates = [snap(x + SD_LEN + k * pitch) for k in range(len(sides))]
        cell.box(DIFF, x, y, self.x1, self.y1)
        for centre in self.sd:
            diff_contacts(cell, centre - 0.085, y, centre + 0.085, self.y1)
        spans = {"top": (self.y1 + 0.35, self.y1 + 0.35 + BAR), "bottom": (y - 0.35 - BAR, y - 0.35)}
        self.bars = {}
        for side, (b0, b1) in spans.items():
            fingers = [k for k, s in enumerate(sides) if s == side]
            if not fingers:
                continue
            for k in fingers:
                if side == "top":
                    cell.box(POLY, gates[k], y - 0.13, gates[k] + l, b1)
                else:
                    cell.box(POLY, gates[k], b0, gates[k] + l, self.y1 + 0.13)
            left, right = gates[fingers[0]], gates[fingers[-1]] + l
            gate_bar(cell, left, b0, right, b1)
            self.bars[side] = (left, b0, right, b1)
        cell.box(NSDM if kind == "n" else PSDM, x - 0.125, y - 0.125, self.x1 + 0.125, self.y1 + 0.125)

    def bar_y(self, side):
        _, b0, _, b1 = self.bars[side]
        return snap((b0 + b1) / 2)


def bar_centre(mos, side="top"):
    left, b0, right, b1 = mos.bar(side)
    return snap((left + right) / 2), snap((b0 + b1) / 2)


# resistor field

def draw_field(cell):
    """Resistor bars and jumpers. Returns the free ends by net."""
    ends = {}

    count, length = GATE_BIAS
    bias = [Resistor(cell, bar_x(k), FIELD_Y, RES_W, length) for k in range(count)]
    for k in range(count - 1):
        link(cell, bias[k], bias[k + 1], 1 if k % 2 == 0 else 0)
    ends["gate"] = bias[0].ends[0]
    ends["gate_ret"] = bias[-1].ends[1]

    chains = {"D": [], "R": []}
    for k, side in enumerate(DROP_PATTERN):
        chains[side].append(Resistor(cell, bar_x(count + k), FIELD_Y, RES_W, DET_L if side == "D" else REP_L))
    for side, chain in chains.items():
        for k in range(len(chain) - 1):
            jumper(cell, chain[k], chain[k + 1], 0 if k % 2 == 0 else 1, side)
    ends["hold"] = chains["D"][0].ends[1]
    ends["level"] = chains["D"][-1].ends[0]
    ends["replica"] = chains["R"][0].ends[1]
    ends["shift"] = chains["R"][-1].ends[0]

    # amp_ok's taps, each on the track of a jumper at the lower heads
    for node in (11,):
        head_x, _ = chains["R"][node - 1].ends[0]
        ends[f"drop_rep_{node}"] = (head_x, FIELD_Y - REP_TRACK)

    ref = Resistor(cell, bar_x(count + len(DROP_PATTERN)), FIELD_Y, RES_W, REF_DROP_L)
    ends["iref"] = ref.ends[1]
    ends["ref_drain"] = ref.ends[0]
    return ends


def link(cell, bar_a, bar_b, end):
    """Neighbouring bars joined straight across their heads."""
    (xa, y), (xb, _) = bar_a.ends[end], bar_b.ends[end]
    cell.box(M1, xa - 0.125, y - 0.15, xb + 0.125, y + 0.15)


def jumper(cell, bar_a, bar_b, end, side):
    """Bars of one chain joined over the bars between them."""
    heads = [bar_a.ends[end], bar_b.ends[end]]
    if end:
        y = FIELD_Y + max(DET_L, REP_L) + (DET_TRACK if side == "D" else REP_TRACK)
    else:
        y = FIELD_Y - (DET_TRACK if side == "D" else REP_TRACK)
    layer = M1 if side == "D" else M2
    for x, head_y in heads:
        if side == "R":
            stack(cell, x, head_y, M1, M2)
        vline(cell, layer, x, head_y, y, 0.25 if side == "D" else 0.3)
    hline(cell, layer, heads[0][0], heads[1][0], y, TRACK_W)


def draw_field_exits(cell, ends):
    # upper ends: met1 stubs up to the met2 runs over the field
    for net in ("hold", "replica", "gate_ret"):
        x, y = ends[net]
        vline(cell, M1, x, y, RUN_Y[net], 0.25)
        stack(cell, x, RUN_Y[net], M1, M2)

    # level turns down and under the field edge, shift goes straight across
    x, y = ends["level"]
    stack(cell, x, y, M1, M2)
    wire(cell, M2, [(x, y), (x, 1.3), (LEFT_SPINE["level"], 1.3)], 0.3)
    stack(cell, LEFT_SPINE["level"], 1.3, M2, M3)
    x, y = ends["shift"]
    stack(cell, x, y, M1, M2)
    hline(cell, M2, x, LEFT_SPINE["shift"], y)
    stack(cell, LEFT_SPINE["shift"], y, M2, M3)
    x, y = ends["ref_drain"]
    hline(cell, M1, x, LEFT_SPINE["ref_drain"], y)
    stack(cell, LEFT_SPINE["ref_drain"], y, M1, M3)
    x, y = ends["iref"]
    stack(cell, x, y, M1, M2)
    hline(cell, M2, x, LEFT_SPINE["iref"], y)
    stack(cell, LEFT_SPINE["iref"], y, M2, M3)


# capacitors

def draw_caps(cell, ends):
    x, y, side = COUPLE
    couple = Mim(cell, x, y, side, side)
    x, y, side = HOLD
    hold = Mim(cell, x, y, side, side)

    # xin leaves the bottom plate at the lower edge
    cell.box(M3, 10.0, 0.0, 20.0, COUPLE[1])
    cell.label(M3, "xin", 15.0, 0.4)

    # gate: top plate out to the bias resistor at the left, and along the
    # bottom to the detector follower
    gx, gy = ends["gate"]
    left, bottom, right, top = couple.top
    cell.box(M4, gx - 0.2, gy - 0.4, left + 0.5, gy + 0.4)
    stack(cell, gx, gy, M1, M4)
    run_y, run_x = GATE_RUN
    cell.box(M4, right - 0.5, run_y - 0.5, run_x + 0.4, run_y + 0.5)

    # hold: top plate across to the hold line
    left, bottom, right, top = hold.top
    cell.box(M4, right - 0.5, HOLD_RUN_Y - 0.5, DRAIN_LINE["hold"] + 0.2, HOLD_RUN_Y + 0.5)
    stack(cell, DRAIN_LINE["hold"], HOLD_RUN_Y, M2, M4)

    # vss: bottom plate of the hold cap strapped to the vss spine
    cell.box(M3, HOLD[0] + HOLD[2], VSS_STRAP[0], RIGHT_SPINE["vss"] + 0.15, VSS_STRAP[1])


# nmos rows

def draw_taps(cell):
    for name, y in TAP_Y.items():
        tap_strip(cell, "p", ROW_X - 0.3, y, TAP_X1, y + TAP_H)
        stack(cell, RIGHT_SPINE["vss"], y + TAP_H / 2, M1, M3)
    cell.label(M1, "vss", ROW_X + 0.5, TAP_Y["bottom"] + TAP_H / 2)


def dummy_island(cell, x):
    """A lone vss finger at a row end, gate, source and drain on vss."""
    mos = Mos(cell, "n", x, PAIR_Y, PAIR_FINGER, 0.5, nf=1, gate="bottom")
    cell.box(M1, mos.sd[0] - 0.115, TAP_Y["bottom"], mos.sd[1] + 0.115, PAIR_Y + 0.3)
    return mos


def draw_pair(cell):
    left = dummy_island(cell, ROW_X)
    sides = []
    for unit in PAIR_UNITS:
        sides += ["top", "top"] if unit == "A" else ["bottom", "bottom"]
    pair = Fingers(cell, "n", left.x1 + 0.27, PAIR_Y, PAIR_FINGER, 0.5, sides)
    right = dummy_island(cell, pair.x1 + 0.27)
    cell.box(NSDM, left.x0 - 0.125, PAIR_Y - 0.125, right.x1 + 0.125, pair.y1 + 0.125)

    # sources on the tail track, core drains on icore, dump drains on vdd
    for k, x in enumerate(pair.sd):
        if k % 2 == 0:
            net = "tail"
        else:
            net = "icore" if PAIR_UNITS[k // 2] == "A" else "vdd"
        stack(cell, x, PAIR_TRACK[net], M1, M2)
    ends = {"tail": RIGHT_SPINE["tail"], "icore": STRAP["icore"], "vdd": RIGHT_SPINE["vdd"]}
    for net, y in PAIR_TRACK.items():
        first = pair.sd[0] if net == "tail" else pair.sd[1]
        hline(cell, M2, first, ends[net], y, 0.6)
        stack(cell, ends[net], y, M2, M3)

    # core gates on level from the left, dump gates on shift along the bottom
    y = pair.bar_y("top")
    stack(cell, LEFT_SPINE["level"], y, M2, M3)
    hline(cell, M2, LEFT_SPINE["level"], pair.bars["top"][0] + 0.4, y)
    stack(cell, pair.bars["top"][0] + 0.4, y, M1, M2)
    y = pair.bar_y("bottom")
    stack(cell, LEFT_SPINE["shift"], y, M2, M3)
    hline(cell, M2, LEFT_SPINE["shift"], pair.bars["bottom"][0] + 0.4, y)
    stack(cell, pair.bars["bottom"][0] + 0.4, y, M1, M2)
    return pair


def draw_reference(cell):
    sides = ["bottom"] + ["top"] * 8 + ["bottom"]
    ref = Fingers(cell, "n", ROW_X, REF_Y, REF_FINGER, 2.0, sides)

    # sources and the dummies on the bottom bar, which is tied to the tap
    drains = {2 * k + 2: net for k, net in enumerate(REF_DRAINS)}
    left, b0, right, b1 = ref.bars["bottom"]
    for k, x in enumerate(ref.sd):
        if k in drains:
            stack(cell, x, REF_TRACK[drains[k]], M1, M2)
        else:
            cell.box(M1, x - 0.115, b0 + 0.02, x + 0.115, REF_Y)
    for x0, x1 in ((ref.sd[0] - 0.115, left + 0.3), (right - 0.3, ref.sd[-1] + 0.115)):
        cell.box(M1, x0, TAP_Y["pair"], x1, REF_Y)

    xs = [ref.sd[k] for k in drains if drains[k] == "ref_drain"]
    hline(cell, M2, LEFT_SPINE["ref_drain"], max(xs), REF_TRACK["ref_drain"])
    stack(cell, LEFT_SPINE["ref_drain"], REF_TRACK["ref_drain"], M2, M3)
    xs = [ref.sd[k] for k in drains if drains[k] == "tail"]
    hline(cell, M2, min(xs), RIGHT_SPINE["tail"], REF_TRACK["tail"])
    stack(cell, RIGHT_SPINE["tail"], REF_TRACK["tail"], M2, M3)

    # iref on the gate bar, from the resistor at the left to the strap
    y = ref.bar_y("top")
    stack(cell, LEFT_SPINE["iref"], y, M2, M3)
    hline(cell, M2, LEFT_SPINE["iref"], STRAP["iref"], y)
    stack(cell, ref.bars["top"][0] + 0.4, y, M1, M2)
    stack(cell, STRAP["iref"], y, M2, M3)
    return ref


def draw_sinks(cell):
    gate_x, vss_x = SINK_GATE_X, SINK_VSS_X
    bars = []
    for k, net in enumerate(SINKS):
        y = SINK_Y + k * UNIT_PITCH
        mos = Mos(cell, "n", ROW_X, y, 1.0, 16.0)
        # drain at the left towards the spines, source at the right
        stack(cell, mos.sd[0], y + 0.5, M1, M2)
        hline(cell, M2, LEFT_SPINE[net], mos.sd[0], y + 0.5)
        stack(cell, LEFT_SPINE[net], y + 0.5, M2, M3)
        cell.box(M1, mos.sd[1] - 0.115, y, vss_x + 0.15, y + 1.0)
        bars.append(bar_centre(mos)[1])
        stack(cell, gate_x, bars[-1], M1, M2)
    vline(cell, M1, vss_x, TAP_Y["reference"], TAP_Y["sinks"] + TAP_H)
    vline(cell, M2, gate_x, bars[0], bars[-1])

    # detector bias input and its copy to the pull diode
    det_in = Mos(cell, "n", DET_X, SINK_Y, 4.0, 4.0)
    copy = Mos(cell, "n", DET_X, SINK_Y + 5.2, 1.0, 4.0)
    for mos in (det_in, copy):
        cell.box(M1, vss_x - 0.15, mos.y0, mos.sd[0] + 0.115, mos.y1)
    x0, b0, x1, b1 = det_in.bar()
    cell.box(M1, x1 - 0.1, det_in.y1, det_in.sd[1] + 0.115, b1 - 0.02)
    in_y = bar_centre(det_in)[1]
    hline(cell, M2, gate_x, STRAP["ibias_det"], in_y)
    stack(cell, det_in.sd[1] - 0.6, in_y, M1, M2)
    stack(cell, STRAP["ibias_det"], in_y, M2, M3)
    copy_x, copy_y = bar_centre(copy)
    stack(cell, copy_x, copy_y, M1, M2)
    vline(cell, M2, copy_x, in_y, copy_y)
    y = (copy.y0 + copy.y1) / 2
    stack(cell, copy.sd[1], y, M1, M2)
    hline(cell, M2, copy.sd[1], RIGHT_SPINE["pull"], y)
    stack(cell, RIGHT_SPINE["pull"], y, M2, M3)


def logic_nfet(cell, y, w=0.5):
    """A minimum nfet at the logic column: source stub to the vss line on
    its left, drain on a met2 via to its right, gate via on top."""
    mos = Mos(cell, "n", LOGIC_X, y, w, 0.15)
    cell.box(M1, LOGIC_X - 0.75, y, mos.sd[0] + 0.115, mos.y1)
    drain = (snap(mos.sd[1] + 0.085), snap(y + w / 2))
    stack(cell, *drain, M1, M2)
    gate = bar_centre(mos)
    stack(cell, *gate, M1, M2)
    return drain, gate


def draw_logic(cell):
    vline(cell, M1, LOGIC_X - 0.6, TAP_Y["pair"], TAP_Y["reference"] + TAP_H)

    drain, gate = logic_nfet(cell, LOGIC_Y["inv"])
    hline(cell, M2, RIGHT_SPINE["enb"], drain[0], drain[1])
    stack(cell, RIGHT_SPINE["enb"], drain[1], M2, M3)
    hline(cell, M2, gate[0], STRAP["en"], gate[1])
    stack(cell, STRAP["en"], gate[1], M2, M3)

    for name, net in (("off_ref", "iref"), ("off_det", "ibias_det")):
        drain, gate = logic_nfet(cell, LOGIC_Y[name])
        hline(cell, M2, drain[0], STRAP[net], drain[1])
        stack(cell, STRAP[net], drain[1], M2, M3)
        hline(cell, M2, RIGHT_SPINE["enb"], gate[0], gate[1])
        stack(cell, RIGHT_SPINE["enb"], gate[1], M2, M3)


def draw_ret_down(cell):
    # the rows share one gate bar, so the fold between them is taken on met2
    x = snap(RIGHT_SPINE["gate_ret"] - SD_LEN / 2 - 3 * (RET_DOWN_L + SD_LEN))
    lower = Mos(cell, "n", x, RET_DOWN_Y, 1.5, RET_DOWN_L, nf=3)
    upper = Mos(cell, "n", x, snap(lower.y1 + 2 * GATE_GAP + BAR), 1.5, RET_DOWN_L, nf=3, gate="bottom")
    cell.box(NSDM, x - 0.125, lower.y1, upper.x1 + 0.125, upper.y0)
    lower_y = snap((lower.y0 + lower.y1) / 2)
    upper_y = snap((upper.y0 + upper.y1) / 2)
    strip_via(cell, lower.sd[0], lower_y)
    strip_via(cell, upper.sd[0], upper_y)
    vline(cell, M2, lower.sd[0], lower_y, upper_y, 0.26)

    # gate_ret drain onto the top of its met2 spine
    strip_via(cell, lower.sd[-1], lower_y)
    vline(cell, M2, RIGHT_SPINE["gate_ret"], RUN_Y["gate_ret"], lower_y)

    # vss source up to the tap, and the tap to the vss spine
    tap_strip(cell, "p", x, RET_DOWN_TAP_Y, TAP_X1, RET_DOWN_TAP_Y + TAP_H)
    x_source = upper.sd[-1]
    cell.box(M1, x_source - 0.115, upper.y1, x_source + 0.115, RET_DOWN_TAP_Y + TAP_H / 2)
    stack(cell, RIGHT_SPINE["vss"], RET_DOWN_TAP_Y + TAP_H / 2, M1, M3)

    # gates out along the bar to the en strap, raised above the block top
    _, y = bar_centre(lower)
    hline(cell, M1, lower.bar()[2] - 0.2, STRAP["en"], y)
    stack(cell, STRAP["en"], y, M1, M3)
    vline(cell, M3, STRAP["en"], TOP_EDGE - 0.5, y, STRAP_W)


# vdd well

def draw_pull(cell):
    x0, y0, x1, y1 = WELL
    cell.box(NWELL, x0, y0, x1, y1)
    for y in NTAP_Y:
        tap_strip(cell, "n", x0 + 0.3, y, x1 - 0.3, y + TAP_H)
    cell.label(M1, "vdd", x0 + 1.0, NTAP_Y[0] + TAP_H / 2)
    vline(cell, M1, VDD_LINE_X, NTAP_Y[0], NTAP_Y[1] + TAP_H)
    y = NTAP_Y[0] + TAP_H / 2
    stack(cell, x1 - 0.6, y, M1, M2)
    hline(cell, M2, x1 - 0.6, RIGHT_SPINE["vdd"], y)
    stack(cell, RIGHT_SPINE["vdd"], y, M2, M3)

    # units, hold and replica interleaved, sources left and drains right
    bars = []
    for k, net in enumerate(PULLS):
        y = PULL_Y + k * UNIT_PITCH
        mos = Mos(cell, "p", PULL_X, y, 1.0, 8.0)
        cell.box(M1, VDD_LINE_X - 0.15, y, mos.sd[0] + 0.115, y + 1.0)
        line = DRAIN_LINE[net]
        cell.box(M1, mos.sd[1] - 0.115, y, line + 0.2, y + 1.0)
        stack(cell, line, y + 0.5, M1, M2)
        bars.append(mos)
        stack(cell, PULL_GATE_X, bar_centre(mos)[1], M1, M2)
    vline(cell, M2, PULL_GATE_X, bar_centre(bars[0])[1], bar_centre(bars[-1])[1])
    for net, x in DRAIN_LINE.items():
        vline(cell, M2, x, PULL_Y, RUN_Y[net])

    # pull diode, its bar joined to the third unit's
    diode = Mos(cell, "p", *DIODE, 5.0, 4.0)
    _, b0, _, b1 = bars[2].bar()
    cell.box(M1, bars[2].bar()[2] - 0.2, b0 + 0.02, diode.bar()[0] + 0.2, b1 - 0.02)
    cell.box(M1, diode.sd[0] - 0.115, NTAP_Y[0], diode.sd[0] + 0.115, diode.y1)
    x0, b0, x1, b1 = diode.bar()
    cell.box(M1, x1 - 0.1, diode.y1, diode.sd[1] + 0.115, b1 - 0.02)
    y = diode.y0 + 2.4
    stack(cell, diode.sd[1], y, M1, M2)
    hline(cell, M2, diode.sd[1], RIGHT_SPINE["pull"], y)
    stack(cell, RIGHT_SPINE["pull"], y, M2, M3)

    # off switch (drain on the left, to the diode drain) and enable inverter
    off = Mos(cell, "p", *OFF_PULL, 0.5, 0.15)
    cell.box(PSDM, diode.x1, off.y0 - 0.125, off.x0, off.y1 + 0.125)
    cell.box(M1, diode.sd[1] - 0.115, off.y0, off.sd[0] + 0.115, off.y1)
    cell.box(M1, off.sd[1] - 0.115, NTAP_Y[0], off.sd[1] + 0.115, off.y1)
    inv = Mos(cell, "p", *INV_P, 1.0, 0.15)
    cell.box(M1, inv.sd[0] - 0.115, NTAP_Y[0], inv.sd[0] + 0.115, inv.y1)
    drain = (snap(inv.sd[1] + 0.085), snap(inv.y0 + 0.5))
    stack(cell, *drain, M1, M2)
    hline(cell, M2, drain[0], RIGHT_SPINE["enb"], drain[1])
    stack(cell, RIGHT_SPINE["enb"], drain[1], M2, M3)
    _, b0, _, b1 = off.bar()
    cell.box(M1, off.bar()[0], b0 + 0.02, inv.bar()[2], b1 - 0.02)
    gate_x = snap((off.bar()[2] + inv.bar()[0]) / 2)
    gate_y = bar_centre(off)[1]
    stack(cell, gate_x, gate_y, M1, M2)
    hline(cell, M2, gate_x, STRAP["en"], gate_y)
    stack(cell, STRAP["en"], gate_y, M2, M3)

    # gate return pull-up under the same en run, source on the right to the tap
    up = Mos(cell, "p", *RET_UP, 0.5, 0.15)
    cell.box(M1, up.sd[1] - 0.115, NTAP_Y[0], up.sd[1] + 0.115, up.y1)
    stack(cell, *bar_centre(up), M1, M2)
    drain = (snap(up.sd[0] - 0.085), snap(up.y0 + 0.25))
    stack(cell, *drain, M1, M2)
    hline(cell, M2, RIGHT_SPINE["gate_ret"], drain[0], drain[1])
    stack(cell, RIGHT_SPINE["gate_ret"], drain[1], M2, M3)

    # preset, drain on the left to the hold line, gate below
    preset = Mos(cell, "p", *PRESET, 0.42, 4.0, gate="bottom")
    cell.box(M1, DRAIN_LINE["hold"] - 0.2, preset.y0, preset.sd[0] + 0.115, preset.y1)
    stack(cell, DRAIN_LINE["hold"], snap(preset.y0 + 0.21), M1, M2, 0.42)
    cell.box(M1, preset.sd[1] - 0.115, preset.y0, preset.sd[1] + 0.115, NTAP_Y[1] + TAP_H)
    x, y = bar_centre(preset, "bottom")
    stack(cell, x, y, M1, M2)
    hline(cell, M2, x, STRAP["en"], y)
    stack(cell, STRAP["en"], y, M2, M3)


# follower wells

def draw_followers(cell):
    switches = []
    for net in ("hold", "replica"):
        x0, x1 = FOLLOW_WELL[net]
        cell.box(NWELL, x0, FOLLOW_Y - 0.4, x1, FOLLOW_Y + 6.4)
        tap_x = FOLLOW_TAP_X[net]
        tap_strip(cell, "n", tap_x, FOLLOW_Y, tap_x + 0.29, FOLLOW_Y + 6.0)
        mos = Mos(cell, "p", FOLLOW_X[net], FOLLOW_Y, 12.0, 1.0, nf=2)

        # sources and well tie on the net's line between the wells
        line = DRAIN_LINE[net]
        outer, inner = (mos.sd[0], mos.sd[2]) if net == "hold" else (mos.sd[2], mos.sd[0])
        cell.box(M1, min(tap_x, outer - 0.115), FOLLOW_Y, max(tap_x + 0.29, outer + 0.115), FOLLOW_Y + 0.4)
        for x in (outer, inner):
            stack(cell, x, FOLLOW_SOURCE_Y, M1, M2)
        hline(cell, M2, outer, line, FOLLOW_SOURCE_Y)

        # drain up to its enable switch
        drain_x = FOLLOW_DRAIN_X[net]
        stack(cell, mos.sd[1], FOLLOW_DRAIN_Y, M1, M2)
        switch = Mos(cell, "n", SWITCH_X[net], SWITCH_Y, 1.0, 0.15)
        switch_drain = (snap(switch.sd[1] + 0.085), snap(SWITCH_Y + 0.5))
        stack(cell, *switch_drain, M1, M2)
        wire(cell, M2, [(mos.sd[1], FOLLOW_DRAIN_Y), (drain_x, FOLLOW_DRAIN_Y), (drain_x, switch_drain[1]),
                        switch_drain], 0.3)

        # detector switch source on gate_ret over the top, replica switch source on the tap
        source_x = switch.sd[0]
        if net == "hold":
            strip_via(cell, source_x, SWITCH_Y + 0.5)
            vline(cell, M2, source_x, SWITCH_Y + 0.5, RET_RUN_Y, 0.26)
            stack(cell, source_x, RET_RUN_Y, M2, M3)
            hline(cell, M3, source_x, RIGHT_SPINE["gate_ret"], RET_RUN_Y)
        else:
            cell.box(M1, source_x - 0.115, FOLLOW_PTAP[1], source_x + 0.115, SWITCH_Y + 0.5)
        switches.append(switch)

        # detector gate from the coupling cap, replica gate on vss
        if net == "hold":
            # raised off the bar centre to keep its met1 clear of the drain strip
            gate = (bar_centre(mos)[0], bar_centre(mos)[1] + 0.1)
            stack(cell, *gate, M1, M4)
            run_y, run_x = GATE_RUN
            cell.box(M4, gate[0] - 0.4, gate[1] - 0.4, run_x + 0.4, gate[1] + 0.4)
            cell.box(M4, run_x - 0.4, run_y - 0.5, run_x + 0.4, gate[1] + 0.4)
        else:
            x = bar_centre(mos)[0]
            cell.box(M1, x - 0.2, mos.bar()[3] - 0.02, x + 0.2, FOLLOW_PTAP[1] + 0.2)

    # both switch gates on en, out to the strap
    left, b0, _, b1 = switches[0].bar()
    cell.box(M1, left, b0 + 0.02, STRAP["en"] + 0.25, b1 - 0.02)
    stack(cell, STRAP["en"], snap((b0 + b1) / 2), M1, M3)

    tap_strip(cell, "p", *FOLLOW_PTAP)
    y = (FOLLOW_PTAP[1] + FOLLOW_PTAP[3]) / 2
    hline(cell, M1, FOLLOW_PTAP[2], RIGHT_SPINE["vss"], y, 0.4)
    stack(cell, RIGHT_SPINE["vss"], y, M1, M3)


def draw_ret_latch(cell):
    # sources out to the n-tap above the pfet and the p-tap above the nfet
    up = Mos(cell, "p", *RET_INV_P, 0.42, 1.0, gate="bottom")
    cell.box(M1, up.sd[0] - 0.115, up.y1, up.sd[0] + 0.115, NTAP_Y[1] + TAP_H / 2)
    down = Mos(cell, "n", *RET_INV_N, 1.0, 0.15, gate="bottom")
    cell.box(M1, down.sd[0] - 0.115, down.y1, down.sd[0] + 0.115, FOLLOW_PTAP[1] + 0.2)

    # gates across to the gate_ret spine
    for mos in (up, down):
        x, y = bar_centre(mos, "bottom")
        hline(cell, M1, x, RIGHT_SPINE["gate_ret"], y)
        stack(cell, RIGHT_SPINE["gate_ret"], y, M1, M3)

    # ret_b up the drain column, dropping onto the latch gate on the way
    x, y = up.sd[1], snap((up.y0 + up.y1) / 2)
    stack(cell, x, y, M1, M2)
    drain_y = snap(down.y0 + 0.5)
    strip_via(cell, down.sd[1], drain_y)
    vline(cell, M2, x, y, drain_y)

    # latch and its enable on one diffusion, sharing the ret_mid column
    latch = Mos(cell, "n", *RET_LATCH, 1.0, 0.15, gate="bottom")
    latch_en = Mos(cell, "n", latch.gates[0] + 0.15, RET_LATCH[1], 1.0, 0.15)
    stack(cell, *bar_centre(latch, "bottom"), M1, M2)

    # gate_ret drain up to the inverter gate line, vss source out to the spine
    x = latch.sd[0]
    cell.box(M1, x - 0.115, latch.y1, x + 0.115, bar_centre(down, "bottom")[1])
    y = snap(RET_LATCH[1] + 0.5)
    hline(cell, M1, latch_en.sd[1], RIGHT_SPINE["vss"], y)
    stack(cell, RIGHT_SPINE["vss"], y, M1, M3)

    # enable gate along to the en strap
    x, y = bar_centre(latch_en)
    hline(cell, M1, x, STRAP["en"], y)
    stack(cell, STRAP["en"], y, M1, M3)


# spines, straps and the upper runs

def draw_spines(cell, ends):
    tops = {"level": SINK_Y + 3 * UNIT_PITCH + 0.5, "shift": SINK_Y + 2 * UNIT_PITCH + 0.5,
            "ref_drain": REF_TRACK["ref_drain"], "iref": ends["iref"][1]}
    bottoms = {"level": 1.3, "shift": PAIR_Y - 0.515, "ref_drain": ends["ref_drain"][1],
               "iref": REF_Y + REF_FINGER + 0.515}
    for net, x in LEFT_SPINE.items():
        vline(cell, M3, x, bottoms[net], tops[net], SPINE_W)

    spans = {"pull": (SINK_Y + 5.7, DIODE[1] + 2.4), "enb": (LOGIC_Y["inv"] + 0.25, INV_P[1] + 0.5),
             "gate_ret": (RET_UP[1], RUN_Y["gate_ret"] - 3.6),
             "vss": (TAP_Y["bottom"], RET_DOWN_TAP_Y + TAP_H / 2), "tail": (PAIR_TRACK["tail"], REF_TRACK["tail"]),
             "vdd": (PAIR_TRACK["vdd"], NTAP_Y[0] + TAP_H / 2)}
    for net, (y0, y1) in spans.items():
        vline(cell, M3, RIGHT_SPINE[net], y0, y1, SPINE_W)
    y = RUN_Y["gate_ret"] - 3.6
    stack(cell, RIGHT_SPINE["gate_ret"], y, M2, M3)
    vline(cell, M2, RIGHT_SPINE["gate_ret"], y, RUN_Y["gate_ret"])

    for net in ("hold", "replica", "gate_ret"):
        x0 = ends[net][0]
        x1 = RIGHT_SPINE["gate_ret"] if net == "gate_ret" else DRAIN_LINE[net]
        hline(cell, M2, x0, x1, RUN_Y[net])

    for net, x in STRAP.items():
        vline(cell, M3, x, 0.5, TOP_EDGE - 0.5, STRAP_W)
        cell.label(M3, net, x, 1.0)


def draw(layout):
    cell = Cell(layout, "amp_reg")
    ends = draw_field(cell)
    draw_field_exits(cell, ends)
    draw_caps(cell, ends)
    draw_taps(cell)
    draw_pair(cell)
    draw_reference(cell)
    draw_sinks(cell)
    draw_logic(cell)
    draw_pull(cell)
    draw_followers(cell)
    draw_ret_latch(cell)
    draw_ret_down(cell)
    draw_spines(cell, ends)
    draw_amp_ok(cell, ends)
    return cell


# amp_ok comparator, below the nmos rows: an nmos row with its gate tracks
# above and its source-drain tracks below, then the pmos well with its
# source-drain tracks above and gate tracks below. Nets that meet more than
# one band are joined by met3 columns at the right.

OK_TRACK_PITCH = 0.6
OK_NMOS_GATES = ["drop_rep_11", "hold", "ibias_det", "amp_ok", "ok_low", "enb"]
OK_NMOS_SD = ["ok_tail", "ok_low", "ok_mirror", "ok_hyst", "amp_ok"]
OK_PMOS_SD = ["ok_mirror", "ok_low", "ok_nor_mid", "amp_ok"]
OK_PMOS_GATES = ["ok_mirror", "en", "ok_low", "enb"]
OK_TOP = -0.3
OK_JOIN_X = {"ok_mirror": 75.0, "ok_low": 75.8, "amp_ok": 76.6}
OK_OUTSIDE_X = {"ibias_det": STRAP["ibias_det"], "en": STRAP["en"], "enb": RIGHT_SPINE["enb"], "hold": DRAIN_LINE["hold"]}

# (name, x, w, l, drain, gate, source); the sense unit sits at the centroid
# of its eight ratio units, the mirror pair between dummies
OK_NMOS = [
    ("hyst_sw", 1.0, 0.42, 0.15, "ok_low", "amp_ok", "ok_hyst"),
    ("nor_na", 2.25, 0.5, 0.15, "amp_ok", "ok_low", "vss"),
    ("nor_nb", 3.5, 0.5, 0.15, "amp_ok", "enb", "vss"),
    ("hyst", 4.8, 1.0, 7.0, "ok_hyst", "ibias_det", "vss"),
    ("tail_1", 12.9, 1.0, 8.0, "ok_tail", "ibias_det", "vss"),
    ("tail_2", 21.98, 1.0, 8.0, "ok_tail", "ibias_det", "vss"),
    ("tail_3", 31.06, 1.0, 8.0, "ok_tail", "ibias_det", "vss"),
    ("tail_4", 40.14, 1.0, 8.0, "ok_tail", "ibias_det", "vss"),
    ("ref_7", 49.3, 1.0, 2.0, "ok_low", "drop_rep_11", "ok_tail"),
    ("ref_1", 52.38, 1.0, 2.0, "ok_low", "drop_rep_11", "ok_tail"),
    ("ref_2", 55.46, 1.0, 2.0, "ok_low", "drop_rep_11", "ok_tail"),
    ("ref_3", 58.54, 1.0, 2.0, "ok_low", "drop_rep_11", "ok_tail"),
    ("sense", 61.62, 1.0, 2.0, "ok_mirror", "hold", "ok_tail"),
    ("ref_4", 64.7, 1.0, 2.0, "ok_low", "drop_rep_11", "ok_tail"),
    ("ref_5", 67.78, 1.0, 2.0, "ok_low", "drop_rep_11", "ok_tail"),
    ("ref_6", 70.86, 1.0, 2.0, "ok_low", "drop_rep_11", "ok_tail"),
    ("ref_8", 73.94, 1.0, 2.0, "ok_low", "drop_rep_11", "ok_tail"),
]
OK_PMOS = [
    ("dummy_c", 48.3, 1.0, 2.0, "vdd", "vdd", "vdd"),
    ("mirror", 51.38, 1.0, 2.0, "ok_mirror", "ok_mirror", "vdd"),
    ("load", 54.46, 1.0, 2.0, "ok_low", "ok_mirror", "vdd"),
    ("dummy_d", 57.54, 1.0, 2.0, "vdd", "vdd", "vdd"),
    ("park_mirror", 60.7, 0.42, 0.15, "ok_mirror", "en", "vdd"),
    ("park_low", 61.95, 0.42, 0.15, "ok_low", "en", "vdd"),
    ("nor_pa", 63.2, 2.0, 0.15, "ok_nor_mid", "ok_low", "vdd"),
    ("nor_pb", 64.45, 2.0, 0.15, "amp_ok", "enb", "ok_nor_mid"),
]


def ok_tracks():
    """Track heights by band and net, from the top of the region down."""
    y = OK_TOP
    tracks = {}
    for band, nets in (("nmos_gate", OK_NMOS_GATES), ("nmos_sd", OK_NMOS_SD),
                       ("pmos_sd", OK_PMOS_SD), ("pmos_gate", OK_PMOS_GATES)):
        if band == "nmos_sd":
            y = OK_NMOS_TOP - 1.55
        elif band == "pmos_sd":
            y = OK_NTAP_Y - 0.6
        elif band == "pmos_gate":
            y = OK_PMOS_BOTTOM - GATE_GAP - BAR - 0.55
        tracks[band] = {}
        for net in nets:
            tracks[band][net] = snap(y)
            y -= OK_TRACK_PITCH
    return tracks


# the nmos row hangs from the top of its diffusions and the pmos row stands
# on the bottom of its own, so that the gate bars line up
OK_NMOS_TOP = snap(OK_TOP - (len(OK_NMOS_GATES) - 1) * OK_TRACK_PITCH - 0.85)
OK_PTAP_Y = snap(OK_NMOS_TOP - 1.55 - (len(OK_NMOS_SD) - 1) * OK_TRACK_PITCH - 0.95)
OK_NTAP_Y = snap(OK_PTAP_Y - 1.6)
OK_PMOS_BOTTOM = snap(OK_NTAP_Y - 0.6 - (len(OK_PMOS_SD) - 1) * OK_TRACK_PITCH - 0.95 - 2.0)


def draw_amp_ok(cell, ends):
    tracks = ok_tracks()
    spans = {(band, net): [] for band in tracks for net in tracks[band]}

    def tie(band, net, x, y_from):
        """met1 from a terminal at (x, y_from) to its track, cut onto it."""
        y = tracks[band][net]
        vline(cell, M1, x, y_from, y, 0.23)
        strip_via(cell, x, y)
        spans[band, net].append(x)

    # nmos row
    for name, x, w, l, drain, gate, source in OK_NMOS:
        mos = Mos(cell, "n", x, snap(OK_NMOS_TOP - w), w, l)
        bar_x, bar_y = bar_centre(mos)
        if gate == "vss":
            cell.box(M1, mos.sd[0] - 0.115, mos.y1 - 0.2, mos.bar()[0] + 0.3, mos.bar()[3] - 0.02)
        else:
            tie("nmos_gate", gate, bar_x, bar_y)
        for column, net in ((mos.sd[0], source), (mos.sd[1], drain)):
            if net == "vss":
                vline(cell, M1, column, mos.y0, OK_PTAP_Y + 0.2, 0.23)
            else:
                tie("nmos_sd", net, column, mos.y0 + 0.1)
    first, last = OK_NMOS[0][1], OK_NMOS[-1][1] + 2.58
    cell.box(NSDM, first - 0.125, OK_NMOS_TOP - 1.125, last + 0.125, OK_NMOS_TOP + 0.125)
    tap_strip(cell, "p", first - 0.3, OK_PTAP_Y, last + 0.1, OK_PTAP_Y + TAP_H)

    # pmos well
    pfirst, plast = OK_PMOS[0][1], OK_PMOS[-1][1] + 0.73
    cell.box(NWELL, pfirst - 0.5, tracks["pmos_gate"][OK_PMOS_GATES[-1]] - 0.6, plast + 0.5, OK_NTAP_Y + TAP_H + 0.6)
    tap_strip(cell, "n", pfirst - 0.2, OK_NTAP_Y, plast + 0.2, OK_NTAP_Y + TAP_H)
    for name, x, w, l, drain, gate, source in OK_PMOS:
        mos = Mos(cell, "p", x, OK_PMOS_BOTTOM, w, l, gate="bottom")
        bar_x, bar_y = bar_centre(mos, "bottom")
        if gate == "vdd":
            cell.box(M1, mos.sd[0] - 0.115, mos.bar("bottom")[1] + 0.02, mos.bar("bottom")[0] + 0.3, mos.y0 + 0.2)
        else:
            tie("pmos_gate", gate, bar_x, bar_y)
        for column, net in ((mos.sd[0], source), (mos.sd[1], drain)):
            if net == "vdd":
                vline(cell, M1, column, mos.y1, OK_NTAP_Y + 0.2, 0.23)
            else:
                tie("pmos_sd", net, column, mos.y1 - 0.1)
    cell.box(PSDM, pfirst - 0.125, OK_PMOS_BOTTOM - 0.125, plast + 0.125, OK_PMOS_BOTTOM + 2.125)

    # taps into the region: the two replica taps from the bottom jumpers of
    # the field, and hold down a met3 column from the foot of its line
    for net in ("drop_rep_11",):
        x, y = ends[net]
        vline(cell, M2, x, y, tracks["nmos_gate"][net])
        spans["nmos_gate", net].append(x)
    x = OK_OUTSIDE_X["hold"]
    stack(cell, x, PULL_Y + 0.2, M2, M3)
    vline(cell, M3, x, PULL_Y + 0.2, tracks["nmos_gate"]["hold"])
    stack(cell, x, tracks["nmos_gate"]["hold"], M2, M3)
    spans["nmos_gate", "hold"].append(x)

    # straps and spines carried down to their tracks
    for band, net in (("nmos_gate", "ibias_det"), ("pmos_gate", "en"), ("nmos_gate", "enb"), ("pmos_gate", "enb")):
        x = OK_OUTSIDE_X[net]
        stack(cell, x, tracks[band][net], M2, M3)
        spans[band, net].append(x)
    vline(cell, M3, STRAP["ibias_det"], tracks["nmos_gate"]["ibias_det"], 0.5, STRAP_W)
    vline(cell, M3, STRAP["en"], tracks["pmos_gate"]["en"], 0.5, STRAP_W)
    vline(cell, M3, RIGHT_SPINE["enb"], tracks["pmos_gate"]["enb"], LOGIC_Y["inv"] + 0.25, SPINE_W)

    # joins between bands
    for net, x in OK_JOIN_X.items():
        ys = [tracks[band][net] for band in tracks if net in tracks[band] and spans[band, net]]
        for band in tracks:
            if net in tracks[band] and spans[band, net]:
                stack(cell, x, tracks[band][net], M2, M3)
                spans[band, net].append(x)
        vline(cell, M3, x, min(ys), max(ys))
    cell.label(M3, "amp_ok", OK_JOIN_X["amp_ok"], tracks["pmos_sd"]["amp_ok"])

    for (band, net), xs in spans.items():
        if len(xs) > 1:
            hline(cell, M2, min(xs) - 0.15, max(xs) + 0.15, tracks[band][net])

    # supplies out to the spines
    y = OK_PTAP_Y + TAP_H / 2
    stack(cell, last - 0.3, y, M1, M2)
    hline(cell, M2, last - 0.3, RIGHT_SPINE["vss"], y)
    stack(cell, RIGHT_SPINE["vss"], y, M2, M3)
    vline(cell, M3, RIGHT_SPINE["vss"], y, TAP_Y["bottom"], SPINE_W)
    y = OK_NTAP_Y + TAP_H / 2
    stack(cell, plast - 0.3, y, M1, M2)
    hline(cell, M2, plast - 0.3, RIGHT_SPINE["vdd"], y)
    stack(cell, RIGHT_SPINE["vdd"], y, M2, M3)
    vline(cell, M3, RIGHT_SPINE["vdd"], y, PAIR_TRACK["vdd"], SPINE_W)
