from draw import (LI, M1, M2, M3, M4, NSDM, NWELL, PSDM, TAP, VIA, VIA3, Cell, Mos, Resistor,
                  cut_array, snap, strip_via, tap_ring, tap_strip, via_point, wire)

FINGER = 5.0
SHORT = 0.44
RING = 0.29
CLEAR = 0.6

# feedback resistor, bar 1 (xin) on the right, bar 25 (xout) top left
RF_BARS = 25
RF_LENGTH = 64.0
RF_WIDTH = 0.35
RF_PITCH = 2.12
RF_X = 1.65
RF_Y = 7.25

# The transistor stack sits right of Rf. From the bottom up it holds the M1
# row with its switches in a p-tap ring, the mirror well (two mirror rows,
# then the switch row shared with the logic pfets) and the logic nfets.
# xin and xout leave on met4 straps at the bottom edge.
STACK_X = 56.0
ROW_X = STACK_X + CLEAR
STACK_RIGHT = 82.77
SPINE_X = 84.5
TOP_RUN_Y = 75.5
# M1 gate bar level with the bottom contact of bar 1
NMOS_Y = RF_Y - 1.08 + 0.365
PMOS_WELL_Y = 13.9
ICORE_GAP = 1.4
VDD_GAP = 1.0
CHANNEL_GAP = 1.6

# M1 source strips, left to right
M1_PATTERN = "123321"

# mirror output pairs either side of the diode pair, one string a row
MIRROR_ROWS = (("123123", "321321"), ("231231", "132132"))

LOGIC_PITCH = 1.8
DRAIN_JOG = 1.1


def bar_centre(mos, side):
    x0, y0, x1, y1 = mos.bar(side)
    return snap((x0 + x1) / 2), snap((y0 + y1) / 2)


def finger_row(cell, kind, x, y, l, groups):
    """Mos groups abutted on one diffusion, sharing their end strips.
    groups are (fingers, gate side); returns the devices and the strip centres."""
    devices = []
    for nf, side in groups:
        devices.append(Mos(cell, kind, x, y, FINGER * nf, l, nf=nf, gate=side))
        x = snap(x + nf * (l + 0.29))
    strips = [devices[0].sd[0]]
    for device in devices:
        strips += device.sd[1:]
    return devices, strips


def extend_strips(cell, xs, y0, y1):
    for x in xs:
        cell.box(M1, x - 0.115, y0, x + 0.115, y1)


def tracks(cell, nets, strips, y0, plan, reach=None):
    """met2 tracks over a row: plan maps a net to track heights above the
    diffusion; every strip of that net gets a via, and reach[net] stretches
    the track to an x outside the row."""
    reach = reach or {}
    for net, heights in plan.items():
        xs = [x for x, name in zip(strips, nets) if name == net]
        ends = xs + reach.get(net, [])
        for height in heights:
            y = y0 + height
            for x in xs:
                via_point(cell, x, y, M1, M2)
            wire(cell, M2, [(min(ends) - 0.2, y), (max(ends) + 0.2, y)], 0.4)


def draw_rf(cell):
    bars = []
    for k in range(RF_BARS):
        x = snap(RF_X + (RF_BARS - 1 - k) * RF_PITCH)
        bars.append(Resistor(cell, x, RF_Y, RF_WIDTH, RF_LENGTH))

    # serpentine joins, odd bars on top
    for k in range(RF_BARS - 1):
        end = 1 if k % 2 == 0 else 0
        (xa, y), (xb, _) = bars[k].ends[end], bars[k + 1].ends[end]
        cell.box(M1, xb - 0.125, y - 0.3, xa + 0.125, y + 0.3)

    left = bars[-1].outline[0] - CLEAR
    right = bars[0].outline[2] + CLEAR
    bottom = bars[0].outline[1] - CLEAR
    top = bars[0].outline[3] + CLEAR
    tap_ring(cell, "p", left, bottom, right, top)
    return bars, (left, bottom, right, top)


def draw_nmos(cell):
    y = NMOS_Y
    groups = [(1, "top"), (12, "bottom"), (1, "top")]
    (dummy_left, m1, dummy_right), strips = finger_row(cell, "n", ROW_X, y, 0.5, groups)
    nets = ["vss"] + ["xout" if k % 2 == 0 else "src" + M1_PATTERN[k // 2] for k in range(13)] + ["vss"]

    # switches right of M1, gates on top
    switches = []
    x = snap(dummy_right.x1 + 0.8)
    for k in range(3):
        switches.append(Mos(cell, "n", x, y, 40, 0.15, nf=8, gate="top"))
        x = snap(x + 8 * SHORT + 0.29 + 0.8)

    ring = (STACK_X, y - 1.0, STACK_RIGHT, y + FINGER + 1.0)
    tap_ring(cell, "p", *ring)

    # dummies tied to the top of the ring
    cell.box(M1, dummy_left.x0, y + FINGER + 0.22, dummy_right.x1, ring[3])
    extend_strips(cell, [strips[0], strips[-1]], y + FINGER, y + FINGER + 0.22)

    # switch sources down to the ring
    for switch in switches:
        extend_strips(cell, switch.sd[0::2], ring[1], y)

    # source and drain tracks
    plan = {"src1": [0.5], "src2": [1.5], "src3": [2.5], "xout": [3.5, 4.5]}
    reach = {"xout": [SPINE_X]}
    for k, switch in enumerate(switches):
        net = f"src{k + 1}"
        for x in switch.sd[1::2]:
            strip_via(cell, x, y + plan[net][0])
        reach[net] = [switch.sd[-2]]
    tracks(cell, nets, strips, y, plan, reach)
    for height in plan["xout"]:
        via_point(cell, SPINE_X, y + height, M2, M4)

    return {"m1": m1, "switches": switches, "ring": ring}


def mirror_row(cell, y, pattern, active, diode):
    """One mirror row: dummy, twelve output fingers, dummy pair, diode pair
    (or one diode finger and an off one), dummy pair, twelve output fingers,
    dummy. Returns devices, strips, nets."""
    dummy = "bottom" if active == "top" else "top"
    # the off finger shares the next dummies' gate bar, whose nitride cut would otherwise crowd its own
    right = [(2, active), (2, dummy)] if diode == 2 else [(1, active), (3, dummy)]
    groups = [(1, dummy), (12, active), (2, dummy)] + right + [(12, active), (1, dummy)]
    devices, strips = finger_row(cell, "p", ROW_X, y, 0.5, groups)
    left, right = pattern
    nets = ["vdd"]
    nets += ["xout" if k % 2 == 0 else "sout" + left[k // 2] for k in range(13)]
    nets += ["vdd", "icore", "sdiode", "icore", "vdd"]
    nets += ["xout" if k % 2 == 0 else "sout" + right[k // 2] for k in range(13)]
    nets += ["vdd"]
    return devices, strips, nets


def draw_pmos(cell):
    ring_bottom = PMOS_WELL_Y + 0.18 + RING
    row1_y = ring_bottom + 1.0
    row2_y = snap(row1_y + FINGER + ICORE_GAP)
    switch_y = snap(row2_y + FINGER + VDD_GAP)
    ring = (STACK_X, ring_bottom, STACK_RIGHT, switch_y + FINGER + 1.0)
    tap_ring(cell, "n", *ring)
    cell.box(NWELL, ring[0] - RING - 0.18, ring[1] - RING - 0.18, ring[2] + RING + 0.18, ring[3] + RING + 0.18)

    # the diode has three fingers of the outputs' width, two in the lower row
    row1, strips1, nets1 = mirror_row(cell, row1_y, MIRROR_ROWS[0], "top", 2)
    row2, strips2, nets2 = mirror_row(cell, row2_y, MIRROR_ROWS[1], "bottom", 1)

    # switches, diode first, then the three outputs
    switches = {}
    x = ROW_X
    for name, nf in (("sdiode", 2), ("sout1", 8), ("sout2", 8), ("sout3", 8)):
        switches[name] = Mos(cell, "p", x, switch_y, FINGER * nf, 0.15, nf=nf, gate="top")
        x = snap(x + nf * SHORT + 0.29 + 0.8)

    # dummy gates and vdd strips: row 1 down to the ring, row 2 up to the vdd band
    cell.box(M1, ring[0], ring[1], ring[2], row1_y - 0.22)
    extend_strips(cell, [x for x, net in zip(strips1, nets1) if net == "vdd"], row1_y - 0.22, row1_y)
    band = (ring[0], row2_y + FINGER + 0.22, ring[2], switch_y - 0.22)
    cell.box(M1, *band)
    extend_strips(cell, [x for x, net in zip(strips2, nets2) if net == "vdd"], row2_y + FINGER, band[1])
    for switch in switches.values():
        extend_strips(cell, switch.sd[0::2], band[3], switch_y)

    # icore band joins both gate bars and the diode drains
    icore_band = (row1[0].x0, row1_y + FINGER + 0.22, row1[-1].x1, row2_y - 0.22)
    cell.box(M1, *icore_band)
    extend_strips(cell, [x for x, net in zip(strips1, nets1) if net == "icore"], row1_y + FINGER, icore_band[1])
    extend_strips(cell, [x for x, net in zip(strips2, nets2) if net == "icore"], icore_band[3], row2_y)

    # row tracks, sources collected on the left over their switches
    plan = {"xout": [0.5, 4.5], "sout1": [1.3], "sout2": [2.1], "sout3": [2.9], "sdiode": [3.7]}
    drop = {name: bar_centre(switch, "top")[0] for name, switch in switches.items()}
    reach = {name: [x] for name, x in drop.items()}
    reach["xout"] = [SPINE_X]
    for strips, nets, y in ((strips1, nets1, row1_y), (strips2, nets2, row2_y)):
        tracks(cell, nets, strips, y, plan, reach)
        for height in plan["xout"]:
            via_point(cell, SPINE_X, y + height, M2, M4)

    # switch drains down to both rows on met3
    for name, switch in switches.items():
        y = switch_y + 2.5
        for x in switch.sd[1::2]:
            strip_via(cell, x, y)
        wire(cell, M2, [(switch.sd[1] - 0.13, y), (switch.sd[-2] + 0.13, y)], 0.32)
        x = drop[name]
        via_point(cell, x, y, M2, M3)
        row_y = [row1_y + plan[name][0], row2_y + plan[name][0]]
        for row in row_y:
            via_point(cell, x, row, M2, M3)
        wire(cell, M3, [(x, row_y[0]), (x, y)], 0.4)

    return {
        "switches": switches,
        "ring": ring,
        "switch_y": switch_y,
        "icore_band": icore_band,
        "vdd_band": band,
    }


def draw_logic(cell, pmos, nmos):
    """Mode logic: pfets in the switch row of the mirror well, nfets above it
    in their own ring, with gates facing across a routing channel."""
    switch_y = pmos["switch_y"]
    p_top = switch_y + FINGER
    n_bottom = snap(pmos["ring"][3] + RING + 0.18 + CHANNEL_GAP + RING + 1.0)
    x0 = snap(pmos["switches"]["sout3"].x1 + 1.0)

    # columns: gate net, pfet width, nfet width
    columns = [
        ("en", 1.0, 0.5),
        ("tm_margin", 1.0, 0.5),
        ("en", 1.0, 1.0),
        ("tmb", 1.0, 1.0),
        ("full_b", 1.0, 0.5),
        ("en", 0.5, None),
    ]
    pfets, nfets = [], []
    for k, (gate, wp, wn) in enumerate(columns):
        x = snap(x0 + k * LOGIC_PITCH)
        pfets.append(Mos(cell, "p", x, p_top - wp, wp, 0.15, gate="top"))
        nfets.append(Mos(cell, "n", x, n_bottom, wn, 0.15, gate="bottom") if wn else None)
    inv_en, inv_tm, nand_a, nand_b, inv_full, mirror_off = range(6)

    ring = (x0 - CLEAR, n_bottom - 1.0, nfets[inv_full].x1 + CLEAR, n_bottom + 1.0 + CLEAR)
    tap_ring(cell, "p", *ring)

    # channel tracks
    track_y = {}
    for k, net in enumerate(("enb", "full_b", "en", "tmb", "full")):
        track_y[net] = snap(pmos["ring"][3] - 0.3 + 0.7 * k)
    pins = {net: [] for net in track_y}

    def drop_pin(net, x):
        via_point(cell, x, track_y[net], M2, M3)
        pins[net].append(x)

    # pfet sources to the vdd band, nfet sources to the ring top
    vdd_band_top = pmos["vdd_band"][3]
    for k, pfet in enumerate(pfets):
        source = pfet.sd[1] if k == mirror_off else pfet.sd[0]
        extend_strips(cell, [source], vdd_band_top, pfet.y0)
    for k in (inv_en, inv_tm, nand_b, inv_full):
        extend_strips(cell, [nfets[k].sd[0]], nfets[k].y1, ring[3])

    # gates: pfet bar to nfet bar on met2
    for k, (gate, _, _) in enumerate(columns):
        x, y = bar_centre(pfets[k], "top")
        via_point(cell, x, y, M1, M2)
        if nfets[k]:
            _, yn = bar_centre(nfets[k], "bottom")
            via_point(cell, x, yn, M1, M2)
            wire(cell, M2, [(x, y), (x, yn)], 0.26)
        else:
            wire(cell, M2, [(x, y), (x, track_y[gate])], 0.26)
        if gate in track_y:
            drop_pin(gate, x)
        else:
            cell.label(M2, gate, x, track_y["en"])

    # drains: strip via, jog right, met2 up through the channel
    def drain(mos, y):
        x = mos.sd[1]
        strip_via(cell, x, y)
        wire(cell, M2, [(x, y), (mos.x0 + DRAIN_JOG, y)], 0.32)
        return mos.x0 + DRAIN_JOG

    outputs = {inv_en: "enb", inv_tm: "tmb", nand_a: "full_b", inv_full: "full"}
    for k, net in outputs.items():
        x = drain(pfets[k], pfets[k].y0 + 0.5)
        yn = nfets[k].y0 + 0.25
        drain(nfets[k], yn)
        wire(cell, M2, [(x, pfets[k].y0 + 0.5), (x, yn)], 0.26)
        drop_pin(net, x)
    x = drain(pfets[nand_b], pfets[nand_b].y0 + 0.5)
    wire(cell, M2, [(x, pfets[nand_b].y0 + 0.5), (x, track_y["full_b"])], 0.26)
    drop_pin("full_b", x)

    # nand stack middle node
    y = nfets[nand_a].y0 + 0.75
    strip_via(cell, nfets[nand_a].sd[0], y)
    strip_via(cell, nfets[nand_b].sd[1], y)
    wire(cell, M2, [(nfets[nand_a].sd[0], y), (nfets[nand_b].sd[1], y)], 0.32)

    # mirror_off drain down to the icore band on met3
    off = pfets[mirror_off]
    y = off.y0 + 0.25
    strip_via(cell, off.sd[0], y)
    via_point(cell, off.sd[0], y, M2, M3)
    _, band_y0, _, band_y1 = pmos["icore_band"]
    band_y = snap((band_y0 + band_y1) / 2)
    via_point(cell, off.sd[0], band_y, M1, M3)
    wire(cell, M3, [(off.sd[0], y), (off.sd[0], band_y)], 0.4)

    # switch gates: pfets up to the channel, nfets down on met4
    for name, net in (("sdiode", "enb"), ("sout1", "enb"), ("sout2", "full_b"), ("sout3", "full_b")):
        x, y = bar_centre(pmos["switches"][name], "top")
        via_point(cell, x, y, M1, M2)
        wire(cell, M2, [(x, y), (x, track_y[net])], 0.26)
        drop_pin(net, x)
    for switch, net in zip(nmos["switches"], ("en", "full", "full")):
        x, y = bar_centre(switch, "top")
        via_point(cell, x, y, M1, M4)
        via_point(cell, x, track_y[net], M3, M4)
        wire(cell, M4, [(x, y), (x, track_y[net])], 0.4)
        pins[net].append(x)

    for net, xs in pins.items():
        wire(cell, M3, [(min(xs) - 0.2, track_y[net]), (max(xs) + 0.2, track_y[net])], 0.4)
    cell.label(M3, "en", max(pins["en"]), track_y["en"])
    return ring


def draw(layout):
    cell = Cell(layout, "pierce_core")
    bars, rf_ring = draw_rf(cell)
    nmos = draw_nmos(cell)
    pmos = draw_pmos(cell)
    logic_ring = draw_logic(cell, pmos, nmos)

    # substrate rings joined: resistor ring on met1, logic ring on met4 past the mirror well
    cell.box(M1, rf_ring[2], nmos["ring"][1] + 1.0, nmos["ring"][0], nmos["ring"][1] + 2.0)
    low = (nmos["ring"][2] + RING / 2, nmos["ring"][1] + 3.0)
    high = (logic_ring[2] + RING / 2, logic_ring[3] - 0.4)
    via_point(cell, *low, M1, M4)
    via_point(cell, *high, M1, M4)
    bend = SPINE_X - 1.1
    wire(cell, M4, [low, (bend, low[1]), (bend, high[1]), high], 0.4)

    # xin: bar 1 bottom to the M1 gate bar, strap at the bottom edge
    xin_x, xin_y = bars[0].ends[0]
    gate = nmos["m1"].bar("bottom")
    via_point(cell, xin_x, xin_y, M1, M3)
    for x in (gate[0] + 0.6, (gate[0] + gate[2]) / 2, gate[2] - 0.6):
        via_point(cell, snap(x), xin_y, M1, M3)
    wire(cell, M3, [(xin_x, xin_y), (gate[2] - 0.4, xin_y)], 0.5)
    strap_x = snap((rf_ring[2] + RING + nmos["ring"][0] - RING) / 2)
    wire(cell, M3, [(strap_x, xin_y), (strap_x, 1.0)], 0.6)
    strap(cell, "xin", strap_x)

    # xout: spine on the right, over the top to bar 25
    strap(cell, "xout", SPINE_X)
    wire(cell, M4, [(SPINE_X, 1.0), (SPINE_X, TOP_RUN_Y), (bars[-1].x, TOP_RUN_Y)], 0.8)
    x, y = bars[-1].ends[1]
    via_point(cell, x, y, M1, M4)
    wire(cell, M4, [(x, y), (x, TOP_RUN_Y)], 0.4)

    # ports
    cell.label(M1, "vss", nmos["ring"][0] - RING / 2, nmos["ring"][1] + 3.0)
    cell.label(M1, "vdd", pmos["ring"][0] - RING / 2, pmos["ring"][1] + 3.0)
    band = pmos["icore_band"]
    cell.label(M1, "icore", band[0] + 0.3, (band[1] + band[3]) / 2)
    return cell


def strap(cell, net, x):
    """A 2 um met3 and met4 pad on the bottom edge, labelled on met4."""
    for layer in (M3, M4):
        cell.box(layer, x - 1.0, 0.0, x + 1.0, 2.0)
    cut_array(cell, VIA3, 0.2, 0.2, x - 0.9, 0.1, x + 0.9, 1.9)
    cell.label(M4, net, x, 1.0)
