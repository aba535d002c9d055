import math
import os
import sys

import klayout.db as db

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
RES_MARK = (66, 13)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
RPM = (86, 20)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
VIA3 = (70, 44)
M4 = (71, 20)
CAPM = (89, 44)
PIN_TEXT = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

GRID = 0.005

# cut size, spacing, and the enclosure of the metal below and above
CUTS = {
    M1: (MCON, 0.17, 0.19, 0.0, 0.06),
    M2: (VIA, 0.15, 0.17, 0.085, 0.085),
    M3: (VIA2, 0.2, 0.2, 0.085, 0.065),
    M4: (VIA3, 0.2, 0.2, 0.09, 0.065),
}
STACK = [LI, M1, M2, M3, M4]
MIN_WIDTH = {LI: 0.17, M1: 0.14, M2: 0.14, M3: 0.3, M4: 0.3}

# finger geometry
SD_LEN = 0.29
GATE_GAP = 0.2
BAR = 0.33


def snap(value):
    return round(value / GRID) * GRID


class Cell:
    """A klayout cell drawn in um, on the 5 nm grid."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, pair):
        return self.layout.layer(*pair)

    def box(self, pair, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID / 2 or y1 - y0 < GRID / 2:
            raise ValueError(f"empty box on {pair}: {x0} {y0} {x1} {y1}")
        self.cell.shapes(self.layer(pair)).insert(db.DBox(x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def label(self, pair, text, x, y):
        self.box(pair, x - 0.07, y - 0.07, x + 0.07, y + 0.07)
        self.cell.shapes(self.layer(PIN_TEXT[pair])).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def bbox(self):
        return self.cell.dbbox()


def cut_array(cell, cut, size, space, x0, y0, x1, y1):
    """As many cuts as fit in the box, centred."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    cx = snap((x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2)
    cy = snap((y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = cx + i * pitch, cy + j * pitch
            cell.box(cut, x, y, x + size, y + size)


def via(cell, x0, y0, x1, y1, bottom, top):
    """Cuts and landing metal from layer bottom up to layer top over a box,
    which must be at least one cut with its enclosures."""
    start, stop = STACK.index(bottom), STACK.index(top)
    for lower, upper in zip(STACK[start:stop], STACK[start + 1:stop + 1]):
        cut, size, space, below, above = CUTS[upper]
        inner = max(below, above)
        cut_array(cell, cut, size, space, x0 + inner, y0 + inner, x1 - inner, y1 - inner)
        cell.box(lower, x0, y0, x1, y1)
        cell.box(upper, x0, y0, x1, y1)


def via_point(cell, x, y, bottom, top, size=0.4):
    half = size / 2
    via(cell, x - half, y - half, x + half, y + half, bottom, top)
    # a met3 landing passed through must meet the 0.24 um2 of met3.6
    if STACK.index(bottom) < STACK.index(M3) < STACK.index(top) and size < 0.5:
        cell.box(M3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def wire(cell, pair, points, width):
    """A Manhattan path of boxes through the points."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise ValueError("wire segments must be horizontal or vertical")
        cell.box(pair, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def diff_contacts(cell, x0, y0, x1, y1):
    """licon, li, mcon and a met1 strip over a column of diffusion or tap."""
    cut_array(cell, LICON, 0.17, 0.17, x0, y0 + 0.06, x1, y1 - 0.06)
    cell.box(LI, x0, y0 - 0.02, x1, y1 + 0.02)
    cut_array(cell, MCON, 0.17, 0.19, x0, y0 + 0.06, x1, y1 - 0.06)
    cell.box(M1, x0 - 0.03, y0, x1 + 0.03, y1)


def gate_bar(cell, left, b0, right, b1):
    """A contacted poly bar joining gate fingers, with npc and met1 over it."""
    cell.box(POLY, left, b0, right, b1)
    cut_array(cell, LICON, 0.17, 0.17, left + 0.05, b0 + 0.08, right - 0.05, b1 - 0.08)
    cell.box(NPC, left - 0.05, b0 - 0.02, right + 0.05, b1 + 0.02)
    cell.box(LI, left, b0, right, b1)
    cut_array(cell, MCON, 0.17, 0.19, left + 0.03, b0 + 0.08, right - 0.03, b1 - 0.08)
    cell.box(M1, left, b0 + 0.02, right, b1 - 0.02)


class Mos:
    """A multi-finger MOS with its origin at the lower left of its diffusion.
    Fingers run vertically; sd[k] is the centre of source-drain column k,
    even columns are the source, odd the drain. The gate bar runs along the
    top (gate='top'), the bottom, or both."""

    def __init__(self, cell, kind, x, y, w, l, nf=1, gate="top", implant=True):
        self.cell, self.kind = cell, kind
        self.finger_w = snap(w / nf)
        self.l, self.nf = l, nf
        self.x0, self.y0 = x, y
        pitch = l + SD_LEN
        self.x1 = snap(x + nf * pitch + SD_LEN)
        self.y1 = snap(y + self.finger_w)
        self.sd = [snap(x + SD_LEN / 2 + k * pitch) for k in range(nf + 1)]
        self.gates = [snap(x + SD_LEN + k * pitch) for k in range(nf)]
        cell.box(DIFF, self.x0, self.y0, self.x1, self.y1)
        for centre in self.sd:
            diff_contacts(cell, centre - 0.085, self.y0, centre + 0.085, self.y1)
        sides = {"top": ["top"], "bottom": ["bottom"], "both": ["top", "bottom"]}[gate]
        top = self.y1 + (GATE_GAP + BAR if "top" in sides else 0.13)
        bottom = self.y0 - (GATE_GAP + BAR if "bottom" in sides else 0.13)
        for g in self.gates:
            cell.box(POLY, g, bottom, g + l, top)
        self.bars = {}
        for side in sides:
            if side == "top":
                b0, b1 = self.y1 + GATE_GAP, self.y1 + GATE_GAP + BAR
            else:
                b0, b1 = self.y0 - GATE_GAP - BAR, self.y0 - GATE_GAP
            left, right = self.gates[0], self.gates[-1] + l
            if right - left < 0.27:
                mid = (left + right) / 2
                left, right = mid - 0.135, mid + 0.135
            gate_bar(cell, left, b0, right, b1)
            self.bars[side] = (left, b0, right, b1)
        if implant:
            sdm = NSDM if kind == "n" else PSDM
            cell.box(sdm, self.x0 - 0.125, self.y0 - 0.125, self.x1 + 0.125, self.y1 + 0.125)

    def bar(self, side="top"):
        return self.bars[side]


def tap_strip(cell, kind, x0, y0, x1, y1):
    """A contacted tap: kind 'p' ties the substrate, 'n' an n-well."""
    cell.box(TAP, x0, y0, x1, y1)
    sdm = PSDM if kind == "p" else NSDM
    cell.box(sdm, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if x1 - x0 >= y1 - y0:
        cut_array(cell, LICON, 0.17, 0.17, x0 + 0.12, y0 + 0.06, x1 - 0.12, y1 - 0.06)
    else:
        cut_array(cell, LICON, 0.17, 0.17, x0 + 0.06, y0 + 0.12, x1 - 0.06, y1 - 0.12)
    cell.box(LI, x0, y0, x1, y1)
    cut_array(cell, MCON, 0.17, 0.19, x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06)
    cell.box(M1, x0, y0, x1, y1)


def tap_ring(cell, kind, x0, y0, x1, y1, width=0.29):
    """A closed tap ring whose inner edge is the box. The side strips hold
    their contacts back from the corners, where a contact of their own would
    land 0.12 um from the end strip's (ct.2)."""
    tap_strip(cell, kind, x0 - width, y0 - width, x1 + width, y0)
    tap_strip(cell, kind, x0 - width, y1, x1 + width, y1 + width)
    implant = PSDM if kind == "p" else NSDM
    for left in (x0 - width, x1):
        tap_strip(cell, kind, left, y0 + 0.13, left + width, y1 - 0.13)
        for bottom in (y0, y1 - 0.13):
            for layer in (TAP, LI, M1):
                cell.box(layer, left, bottom, left + width, bottom + 0.13)
            cell.box(implant, left - 0.125, bottom, left + width + 0.125, bottom + 0.13)


def strip_via(cell, x, y):
    """A single met1-met2 cut for source-drain strips at the 0.44 um pitch
    of l = 0.15 devices, where a 0.4 um landing would crowd the next strip."""
    cell.box(VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    for layer in (M1, M2):
        cell.box(layer, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


RES_HEAD = 2.16


class Resistor:
    """A straight res_high_po bar, vertical, with its body from y to y + l.
    ends[0] is the bottom contact centre, ends[1] the top one, on met1."""

    def __init__(self, cell, x, y, w, l):
        half = w / 2
        self.x, self.w, self.l = x, w, l
        self.y0, self.y1 = snap(y - RES_HEAD), snap(y + l + RES_HEAD)
        cell.box(POLY, x - half, self.y0, x + half, self.y1)
        cell.box(RES_MARK, x - half, y, x + half, y + l)
        rpm_half = max(0.635, half + 0.2)
        cell.box(RPM, x - rpm_half, self.y0 - 0.2, x + rpm_half, self.y1 + 0.2)
        cell.box(PSDM, x - half - 0.11, self.y0 - 0.11, x + half + 0.11, self.y1 + 0.11)
        cell.box(NPC, x - half - 0.095, self.y0 - 0.095, x + half + 0.095, self.y1 + 0.095)
        self.ends = []
        for lo, hi in ((self.y0 + 0.08, y - 0.08), (y + l + 0.08, self.y1 - 0.08)):
            cell.box(LICON, x - 0.095, lo, x + 0.095, hi)
            cell.box(LI, x - half, lo - 0.08, x + half, hi + 0.08)
            cut_array(cell, MCON, 0.17, 0.19, x - 0.085, lo, x + 0.085, hi)
            cell.box(M1, x - 0.125, lo - 0.05, x + 0.125, hi + 0.05)
            self.ends.append((x, snap((lo + hi) / 2)))
        self.outline = (x - rpm_half, self.y0 - 0.2, x + rpm_half, self.y1 + 0.2)


class Mim:
    """A cap_mim_m3_1 unit with its capm at (x, y) to (x + w, y + l). The
    bottom plate is the met3 around it, the top plate met4 over it."""

    def __init__(self, cell, x, y, w, l, bottom=True):
        self.capm = cell.box(CAPM, x, y, x + w, y + l)
        if bottom:
            cell.box(M3, x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)
        cut_array(cell, VIA3, 0.2, 0.2, x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3)
        self.top = cell.box(M4, x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def write(cell, folder):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{cell.cell.name}.gds")
    cell.layout.write(path)
    return path


BLOCKS = ("pierce_core", "load_caps", "amp_reg", "bias_pwl")

# macro floorplan, lower left corners in um: the core sits on the load array
# with its xout strap over the array's, the regulator and the slicer to its left
# and the bias generator above them. The slicer is not drawn; its box and pins
# are estimates.
PLACE = {
    "load_caps": (0.0, 0.0),
    "pierce_core": (74.0, 245.0),
    "amp_reg": (-12.0, 245.0),
    "bias_pwl": (-12.0, 330.0),
    "slicer": (-60.0, 245.0),
}
SLICER = {"size": (40.0, 40.0), "xin": (40.0, 20.0), "clk_out": (20.0, 40.0), "islice": (10.0, 40.0),
          "amp_ok": (40.0, 30.0)}
NETS = {
    "xin": [("load_caps", "xin"), ("pierce_core", "xin"), ("amp_reg", "xin"), ("slicer", "xin")],
    "xout": [("load_caps", "xout"), ("pierce_core", "xout")],
    "iref": [("bias_pwl", "iref"), ("amp_reg", "iref")],
    "ibias_det": [("bias_pwl", "ibias_det"), ("amp_reg", "ibias_det")],
    "icore": [("amp_reg", "icore"), ("pierce_core", "icore")],
    "islice": [("bias_pwl", "islice"), ("slicer", "islice")],
    "amp_ok": [("amp_reg", "amp_ok"), ("slicer", "amp_ok")],
}
WIRE_FF_PER_UM = 0.1


def pins(name):
    """Port labels of a drawn block, by net, relative to its lower left corner."""
    if name == "slicer":
        return {net: point for net, point in SLICER.items() if net != "size"}
    layout = db.Layout()
    layout.read(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "layout", f"{name}.gds"))
    top = layout.top_cell()
    box = top.dbbox()
    found = {}
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != 5:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = (shape.text_dpos.x - box.left, shape.text_dpos.y - box.bottom)
    return found


def wire_estimates():
    """Length of a Manhattan spanning tree over each net's pins, and its
    capacitance as 1 um met3 over the substrate."""
    placed = {}
    for name, (x, y) in PLACE.items():
        for net, (px, py) in pins(name).items():
            placed[name, net] = (x + px, y + py)
    estimates = {}
    for net, ends in NETS.items():
        points = [placed[end] for end in ends]
        tree, length = [points[0]], 0.0
        rest = points[1:]
        while rest:
            distance, point = min((abs(a[0] - b[0]) + abs(a[1] - b[1]), b) for a in tree for b in rest)
            length += distance
            tree.append(point)
            rest.remove(point)
        estimates[net] = (length, length * WIRE_FF_PER_UM)
    return estimates


def main(names):
    import importlib
    if names == ["--wires"]:
        for net, (length, farads) in wire_estimates().items():
            print(f"{net}: {length:.0f} um, {farads:.0f} fF")
        return
    here = os.path.dirname(os.path.abspath(__file__))
    sys.path.insert(0, here)
    folder = os.path.join(here, "..", "build", "layout")
    for name in names or BLOCKS:
        if name not in BLOCKS:
            raise SystemExit(f"draw: unknown block {name}")
        module = importlib.import_module(name)
        cell = module.draw(new_layout())
        print(write(cell, folder))


if __name__ == "__main__":
    main(sys.argv[1:])
