# Layout of lf_opamp_core

import math
import os
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build/gds/lf_opamp_core.gds"
DEVICES = ROOT / "build/gds/devices"
KIT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"

# Load the kit's PCells into KLayout's Python module
sys.path[:0] = [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402, F401

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOP_METAL1 = (126, 0)
VIAS = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
METALS = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5}
TOP_VIA1 = (125, 0)
PSD = (14, 0)
NWELL = (31, 0)
SUBSTRATE = (40, 0)
LABEL_TYPE = 25

GRID = 0.005

library = gdstk.Library("lf_opamp_core", unit=1e-6, precision=1e-9)
top = library.new_cell("lf_opamp_core")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def hwire(layer, x0, x1, y, width=0.3):
    box(layer, x0, y - width / 2, x1, y + width / 2)


def vwire(layer, x, y0, y1, width=0.3):
    box(layer, x - width / 2, y0, x + width / 2, y1)


def label(text, layer, x, y):
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=LABEL_TYPE))


def contact(x, y):
    box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def stack(x, y, low, high, pad=0.4):
    """Vias from metal low up to metal high at one point, with a landing pad on each metal."""
    for level in range(low, high):
        box(VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(low, high + 1):
        size = 0.29 if level == 1 else pad
        box(METALS[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def tap(x0, y0, x1, y1, substrate):
    """A tie strip with a row of contacts along its middle under first metal."""
    box(ACTIV, x0, y0, x1, y1)
    if substrate:
        box(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        box(SUBSTRATE, x0, y0, x1, y1)
    along_x = (x1 - x0) >= (y1 - y0)
    length = (x1 - x0) if along_x else (y1 - y0)
    count = int((length - 0.3) // 0.5) + 1
    start = ((x0 if along_x else y0) + (x1 if along_x else y1)) / 2 - (count - 1) * 0.25
    middle = (y0 + y1) / 2 if along_x else (x0 + x1) / 2
    for index in range(count):
        place = snap(start + index * 0.5)
        if along_x:
            contact(place, middle)
        else:
            contact(middle, place)
    if along_x:
        box(METAL1, start - 0.13, middle - 0.2, start + (count - 1) * 0.5 + 0.13, middle + 0.2)
    else:
        box(METAL1, middle - 0.2, start - 0.13, middle + 0.2, start + (count - 1) * 0.5 + 0.13)


# Kit devices

def kit_cell(name, device, params):
    """One PCell, drawn by KLayout alone, written to its own GDS and read back for placing."""
    known = {cell.name: cell for cell in library.cells}
    if name in known:
        return known[name]
    layout = db.Layout()
    variant = layout.create_cell(device, "SG13_dev", params)
    if variant is None:
        raise SystemExit(f"the kit has no PCell {device}")
    frozen = layout.create_cell(name)
    frozen.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    frozen.flatten(True)
    DEVICES.mkdir(parents=True, exist_ok=True)
    path = DEVICES / f"{name}.gds"
    layout.write(str(path))
    cell = gdstk.read_gds(str(path)).cells[0]
    library.add(cell)
    return cell


def um(value):
    return f"{value:g}u"


class Mos:
    """A row of fingers of one PCell, lower left corner of its Activ at (x, y)."""

    def __init__(self, kind, finger_width, length, fingers, x, y):
        name = f"{kind}_w{finger_width:g}_l{length:g}_ng{fingers}".replace(".", "p")
        cell = kit_cell(name, kind, {"w": um(snap(finger_width * fingers)), "l": um(length), "ng": fingers})
        top.add(gdstk.Reference(cell, (snap(x), snap(y))))
        self.x, self.length, self.fingers = x, length, fingers
        self.pitch = length + 0.38
        self.bottom, self.top = y, y + finger_width

    def strip(self, index):
        return self.x + index * self.pitch + 0.15

    def gate(self, index):
        left = self.x + 0.34 + index * self.pitch
        return left, left + self.length

    def gate_centre(self, index):
        return sum(self.gate(index)) / 2

    def extend(self, index, y):
        """Carry a source or drain strip's first metal out to y."""
        x = self.strip(index)
        box(METAL1, x - 0.08, min(y, self.bottom), x + 0.08, max(y, self.top))

    def poly(self, index, y):
        """Carry a gate finger's poly out to y."""
        left, right = self.gate(index)
        box(POLY, left, min(y, self.bottom), right, max(y, self.top))

    def bar(self, fingers, y0, y1):
        """Join gate fingers with a poly bar between y0 and y1, contacted over each finger; returns its middle."""
        middle = (y0 + y1) / 2
        box(POLY, self.gate(min(fingers))[0], y0, self.gate(max(fingers))[1], y1)
        for index in fingers:
            self.poly(index, middle)
            contact(self.gate_centre(index), middle)
        box(METAL1, self.gate_centre(min(fingers)) - 0.13, middle - 0.13, self.gate_centre(max(fingers)) + 0.13, middle + 0.13)
        return middle

    def via(self, index, y):
        stack(self.strip(index), y, 1, 2, pad=0.3)


def rppd(length, right, centre):
    """A straight rppd laid along x; returns the centres of its left and right heads."""
    name = f"rppd_w0p5_l{length:g}".replace(".", "p")
    cell = kit_cell(name, "rppd", {"w": "0.5u", "l": um(length), "b": 0})
    top.add(gdstk.Reference(cell, (snap(right), snap(centre - 0.25)), rotation=math.pi / 2))
    return (right - length - 0.28, centre), (right + 0.28, centre)


# PMOS mirror bank: two rows facing a shared gate bar
# Fingers pair up on a drain strip. The tail and xm7 sit mirrored about x = 0, and the diode xmref and
# xmbp take the last strip of each row, so that their gates on iop can be cut from the filtered line ib.
BANK_LENGTH, BANK_WIDTH, BANK_FINGERS = 2.0, 6.43, 30
bank_x = -(BANK_FINGERS * (BANK_LENGTH + 0.38) + 0.3) / 2
lower = Mos("pmos", BANK_WIDTH, BANK_LENGTH, BANK_FINGERS, bank_x, 0.0)
upper = Mos("pmos", BANK_WIDTH, BANK_LENGTH, BANK_FINGERS, bank_x, BANK_WIDTH + 0.86)
SIDE = ["out"] * 4 + ["tail"] * 3
upper_drains = SIDE + SIDE[::-1] + ["iop"]
lower_drains = SIDE + SIDE[::-1] + ["vb"]
LAST = BANK_FINGERS - 1
OUT_LAST = 2 * upper_drains.index("iop") - 1

# Join the bank gates in one bar, cut before the last two fingers
for index in range(BANK_FINGERS):
    lower.poly(index, lower.top + 0.5)
    upper.poly(index, upper.bottom - 0.5)
box(POLY, lower.gate(0)[0], lower.top + 0.18, lower.gate(LAST - 2)[1], upper.bottom - 0.18)
box(POLY, lower.gate(LAST - 1)[0], lower.top + 0.18, lower.gate(LAST)[1], upper.bottom - 0.18)
box(PSD, lower.x - 0.18, lower.top, -lower.x + 0.18, upper.bottom)
gate_y = (lower.top + upper.bottom) / 2
for index in range(BANK_FINGERS):
    contact(lower.gate_centre(index), gate_y)
box(METAL1, lower.gate_centre(0) - 0.13, gate_y - 0.13, lower.gate_centre(LAST - 2) + 0.13, gate_y + 0.13)
box(METAL1, lower.gate_centre(LAST - 1) - 0.13, gate_y - 0.13, lower.gate_centre(LAST) + 0.13, gate_y + 0.13)
label("iop", METAL1, lower.gate_centre(LAST), gate_y)

# Tie the bank's n-well to vdd with a ring
ring_inner = upper.x + upper.fingers * upper.pitch + 0.3 + 0.23
ring = (-ring_inner - 0.6, lower.bottom - 0.95, ring_inner + 0.6, upper.top + 1.18)
tap(ring[0], ring[3] - 0.6, ring[2], ring[3], substrate=False)
tap(ring[0], ring[1], ring[2], ring[1] + 0.6, substrate=False)
tap(ring[0], ring[1] + 0.6, ring[0] + 0.6, ring[3] - 0.6, substrate=False)
tap(ring[2] - 0.6, ring[1] + 0.6, ring[2], ring[3] - 0.6, substrate=False)
box(NWELL, ring[0] - 0.3, ring[1] - 0.3, ring[2] + 0.3, ring[3] + 0.3)
label("vdd", METAL1, 0.0, ring[3] - 0.3)

# Carry the sources to the rails
for index in range(0, BANK_FINGERS + 1, 2):
    upper.extend(index, ring[3] - 0.4)
    lower.extend(index, ring[1] + 0.4)

# Collect the bank drains on second metal
OUT_UPPER, TAIL_UPPER = upper.bottom + 0.7, upper.bottom + 1.7
OUT_LOWER, TAIL_LOWER, VB_LOWER = lower.top - 0.7, lower.top - 1.7, lower.top - 2.7
OUT_X = ring[0] - 1.0
tail_strips = [2 * pair + 1 for pair, net in enumerate(upper_drains) if net == "tail"]
for row, drains, out_y, tail_y in ((upper, upper_drains, OUT_UPPER, TAIL_UPPER), (lower, lower_drains, OUT_LOWER, TAIL_LOWER)):
    for pair, net in enumerate(drains):
        index = 2 * pair + 1
        if net == "out":
            row.via(index, out_y)
        elif net == "tail":
            row.via(index, tail_y)
    hwire(METAL2, OUT_X - 0.2, row.strip(OUT_LAST) + 0.2, out_y)
    hwire(METAL2, row.strip(tail_strips[0]) - 0.2, row.strip(tail_strips[-1]) + 0.2, tail_y)
label("out", METAL2, OUT_X, OUT_UPPER)

# Make the reference pair a diode
upper.extend(BANK_FINGERS - 1, gate_y)

# Third-metal lines down the middle
TAIL_X, VB_X, D1_X, D2_X = -1.19, 1.19, -4.4, 4.4

# Input pair in its own well, tied to tail
# Fingers run dummy, then A, B, B, A four times, then dummy; A is xm1 on inn, B is xm2 on inp, and the
# dummies sit on d1. The A drains (d1) and the B drains (d2) alternate with the shared tail strips.
PAIR_LENGTH, PAIR_WIDTH, PAIR_FINGERS = 0.5, 4.46, 18
A_FINGERS = [finger for group in range(4) for finger in (4 * group + 1, 4 * group + 4)]
B_FINGERS = [finger for group in range(4) for finger in (4 * group + 2, 4 * group + 3)]
D1_STRIPS, D2_STRIPS = (1, 5, 9, 13, 17), (3, 7, 11, 15)
TAIL_STRIPS = tuple(range(2, 17, 2))
pair_x = -(PAIR_FINGERS * (PAIR_LENGTH + 0.38) + 0.3) / 2
pair = Mos("pmos", PAIR_WIDTH, PAIR_LENGTH, PAIR_FINGERS, pair_x, ring[1] - 0.3 - 1.8 - 0.3 - 0.6 - 1.0 - PAIR_WIDTH)

# Join the A fingers above the pair, clear of the B fingers' ends
inn_y = pair.bar(A_FINGERS, pair.top + 0.36, pair.top + 0.76)
label("inn", METAL1, 0.0, inn_y)

# Join the B fingers below the pair, clear of the A fingers' ends
inp_y = pair.bar(B_FINGERS, pair.bottom - 0.76, pair.bottom - 0.36)
label("inp", METAL1, 0.0, inp_y)

# Tie each dummy's gate and both ends to d1
for dummy, strips in ((0, (0, 1)), (PAIR_FINGERS - 1, (PAIR_FINGERS - 1, PAIR_FINGERS))):
    pair.poly(dummy, pair.bottom - 0.76)
    contact(pair.gate_centre(dummy), inp_y)
    for index in strips:
        pair.extend(index, inp_y)
    box(METAL1, pair.strip(strips[0]) - 0.08, inp_y - 0.13, pair.strip(strips[1]) + 0.08, inp_y + 0.13)

# Tie the pair's well to tail
pair_tap = (pair.x - 0.2, pair.top + 1.0, -pair.x + 0.2, pair.top + 1.6)
tap(*pair_tap, substrate=False)
box(NWELL, pair.x - 0.5, pair.bottom - 0.31, -pair.x + 0.5, pair_tap[3] + 0.3)

# Collect the pair's drains and sources on second metal
D1_PAIR, TAIL_PAIR, D2_PAIR = pair.bottom + 0.55, pair.bottom + PAIR_WIDTH / 2, pair.top - 0.55
for index in D1_STRIPS:
    pair.via(index, D1_PAIR)
for index in TAIL_STRIPS:
    pair.via(index, TAIL_PAIR)
for index in D2_STRIPS:
    pair.via(index, D2_PAIR)
hwire(METAL2, pair.strip(D1_STRIPS[0]) - 0.2, pair.strip(D1_STRIPS[-1]) + 0.2, D1_PAIR)
hwire(METAL2, pair.strip(TAIL_STRIPS[0]) - 0.2, pair.strip(TAIL_STRIPS[-1]) + 0.2, TAIL_PAIR)

# Run tail down from the bank to the pair
vwire(METAL3, TAIL_X, TAIL_PAIR - 0.2, TAIL_UPPER + 0.2)
for y in (TAIL_UPPER, TAIL_LOWER, TAIL_PAIR):
    stack(TAIL_X, y, 2, 3)
stack(TAIL_X, (pair_tap[1] + pair_tap[3]) / 2, 1, 3)

# Cascodes of the mirror load, mirrored about x = 0
# xm3c runs a1 d1 a1 ... a1 on the left, xm4c a2 d2 a2 ... a2 on the right.
CASCODE_LENGTH, CASCODE_WIDTH, CASCODE_FINGERS = 1.0, 1.0, 12
cascode_y = pair.bottom - 2.6
cascode_span = CASCODE_FINGERS * (CASCODE_LENGTH + 0.38) + 0.3
xm3c = Mos("nmos", CASCODE_WIDTH, CASCODE_LENGTH, CASCODE_FINGERS, -0.5 - cascode_span, cascode_y)
xm4c = Mos("nmos", CASCODE_WIDTH, CASCODE_LENGTH, CASCODE_FINGERS, 0.5, cascode_y)

# Join both cascodes' gates in one bar
vb_y = xm3c.bar(range(CASCODE_FINGERS), xm3c.top + 0.18, xm3c.top + 0.6)
xm4c.bar(range(CASCODE_FINGERS), xm4c.top + 0.18, xm4c.top + 0.6)
box(POLY, xm3c.gate(CASCODE_FINGERS - 1)[1], xm3c.top + 0.18, xm4c.gate(0)[0], xm3c.top + 0.6)
box(METAL1, xm3c.gate_centre(CASCODE_FINGERS - 1), vb_y - 0.13, xm4c.gate_centre(0), vb_y + 0.13)

# Carry the cascode drains up to the pair on third metal
CASCODE_TRACK = cascode_y + 0.75
drains = range(1, CASCODE_FINGERS, 2)
for row in (xm3c, xm4c):
    for index in drains:
        row.via(index, CASCODE_TRACK)
    hwire(METAL2, row.strip(drains[0]) - 0.2, row.strip(drains[-1]) + 0.2, CASCODE_TRACK)
stack(D1_X, D1_PAIR, 2, 3)
stack(D1_X, CASCODE_TRACK, 2, 3)
stack(D2_X, D2_PAIR, 2, 3)
stack(D2_X, CASCODE_TRACK, 2, 3)
vwire(METAL3, D2_X, CASCODE_TRACK - 0.2, D2_PAIR + 0.2)

# Join the cascode sources on first metal
A_BUS = cascode_y - 0.6
for row in (xm3c, xm4c):
    for index in range(0, CASCODE_FINGERS + 1, 2):
        row.extend(index, A_BUS)
    box(METAL1, row.strip(0) - 0.08, A_BUS - 0.15, row.strip(CASCODE_FINGERS) + 0.08, A_BUS + 0.15)

# Mirror pair xm3 and xm4 on one shared vss strip
MIRROR_LENGTH, MIRROR_WIDTH = 3.0, 4.55
mirror_y = A_BUS - 0.15 - 0.45 - MIRROR_WIDTH
mirror = Mos("nmos", MIRROR_WIDTH, MIRROR_LENGTH, 2, -(2 * (MIRROR_LENGTH + 0.38) + 0.3) / 2, mirror_y)
mirror.extend(0, A_BUS)
mirror.extend(2, A_BUS)

# Gate the mirror from d1 through a bar below it
# The bar's contacts sit left of the fingers so that the vss strip can cross the bar on first metal.
d1_gate_y = mirror.bottom - 0.4
mirror.poly(0, mirror.bottom - 0.61)
mirror.poly(1, mirror.bottom - 0.61)
box(POLY, D1_X - 0.3, mirror.bottom - 0.61, mirror.gate(1)[1], mirror.bottom - 0.18)
contact(D1_X, d1_gate_y)
box(METAL1, D1_X - 0.2, d1_gate_y - 0.2, D1_X + 0.2, d1_gate_y + 0.2)
stack(D1_X, d1_gate_y, 1, 3)
vwire(METAL3, D1_X, d1_gate_y - 0.2, D1_PAIR + 0.2)

# Substrate rail under the middle of the block
VSS_RAIL = mirror.bottom - 1.2
rail = (ring[0], VSS_RAIL - 0.3, ring[2], VSS_RAIL + 0.3)
tap(*rail, substrate=True)
mirror.extend(1, VSS_RAIL)
label("vss", METAL1, 0.0, VSS_RAIL)

# Run vb from the bias pair down to the cascode gates and across on second metal
VB_TRACK = mirror.bottom - 0.38 + 1.0 + 0.39
lower.via(LAST, VB_LOWER)
hwire(METAL2, VB_X - 0.2, lower.strip(LAST) + 0.15, VB_LOWER)
stack(VB_X, VB_LOWER, 2, 3)
stack(VB_X, vb_y, 1, 3)
stack(VB_X, VB_TRACK, 2, 3)
vwire(METAL3, VB_X, VB_TRACK - 0.2, VB_LOWER + 0.2)

# Second stage left of the middle
# xm6c is four rows of eight fingers that run e out e ... out e; xm6 runs vss e vss.
SECOND_LENGTH, SECOND_WIDTH, ROW_FINGERS = 1.0, 3.73, 8
OUT_TRACK, E_TRACK = 0.78, 0.22
ROW_X = ring[0] + 0.68
E_X = ROW_X + ROW_FINGERS * 1.38 + 0.3 + 0.66
VB_LEFT_X = E_X + 0.8
SECOND_X = VB_LEFT_X + 1.0
D2_LEFT_X = SECOND_X + 2 * (SECOND_LENGTH + 0.38) + 0.3 + 0.62
cascode_rows = [Mos("nmos", 1.0, 1.0, ROW_FINGERS, ROW_X, mirror.bottom - 0.38 + 2.4 * row) for row in range(4)]
for row in cascode_rows:
    row_gate_y = row.bar(range(ROW_FINGERS), row.top + 0.18, row.top + 0.6)
    box(METAL1, row.gate_centre(ROW_FINGERS - 1), row_gate_y - 0.13, VB_LEFT_X + 0.2, row_gate_y + 0.13)
    stack(VB_LEFT_X, row_gate_y, 1, 3)
    for index in range(0, ROW_FINGERS + 1, 2):
        row.via(index, row.bottom + E_TRACK)
    for index in range(1, ROW_FINGERS, 2):
        row.via(index, row.bottom + OUT_TRACK)
    hwire(METAL2, row.strip(0) - 0.15, E_X + 0.2, row.bottom + E_TRACK)
    hwire(METAL2, OUT_X - 0.2, row.strip(ROW_FINGERS - 1) + 0.15, row.bottom + OUT_TRACK)
    stack(E_X, row.bottom + E_TRACK, 2, 3)
    stack(OUT_X, row.bottom + OUT_TRACK, 2, 3)
vwire(METAL3, VB_LEFT_X, VB_TRACK - 0.2, cascode_rows[-1].top + 0.59)
hwire(METAL2, VB_LEFT_X - 0.2, VB_X + 0.2, VB_TRACK)
stack(VB_LEFT_X, VB_TRACK, 2, 3)
stack(OUT_X, OUT_UPPER, 2, 3)
stack(OUT_X, OUT_LOWER, 2, 3)
vwire(METAL3, OUT_X, cascode_rows[0].bottom + OUT_TRACK - 0.2, OUT_UPPER + 0.2)

xm6 = Mos("nmos", SECOND_WIDTH, SECOND_LENGTH, 2, SECOND_X, mirror.bottom - 0.38)
for index in (0, 2):
    xm6.extend(index, VSS_RAIL)
E_STUB = xm6.bottom + E_TRACK
xm6.via(1, E_STUB)
hwire(METAL2, E_X - 0.2, xm6.strip(1) + 0.15, E_STUB)
stack(E_X, E_STUB, 2, 3)
vwire(METAL3, E_X, E_STUB - 0.2, cascode_rows[-1].bottom + E_TRACK + 0.2)

# Gate xm6 from d2
d2_gate_y = xm6.bar((0, 1), xm6.top + 0.18, xm6.top + 0.6)
box(METAL1, xm6.gate_centre(1), d2_gate_y - 0.13, D2_LEFT_X + 0.2, d2_gate_y + 0.13)
stack(D2_LEFT_X, d2_gate_y, 1, 3)

# Zero resistor from d2 to cz
RZ_Y = ring[1] - 1.65
cz_head, d2_head = rppd(12.02, D2_LEFT_X - 0.28, RZ_Y)
stack(*d2_head, 1, 3)
stack(D2_LEFT_X, D2_PAIR, 2, 3)
hwire(METAL2, D2_LEFT_X - 0.2, pair.strip(D2_STRIPS[-1]) + 0.2, D2_PAIR)
vwire(METAL3, D2_LEFT_X, d2_gate_y - 0.2, RZ_Y + 0.2)

# Cascode bias resistor, six rppd legs in series from vb down to nb, then the filter, ten legs from iop to ib
LEG_LENGTH, FILTER_LEG, LEG_PITCH, LEG_RIGHT = 38.465, 38.46, 1.5, 16.0
legs = [rppd(LEG_LENGTH if leg < 6 else FILTER_LEG, LEG_RIGHT, VSS_RAIL - 1.2 - LEG_PITCH * leg) for leg in range(16)]
for first, last in ((0, 5), (6, 15)):
    for leg in range(first, last):
        side = (leg - first) % 2
        (x, upper_y), (_, lower_y) = legs[leg][side], legs[leg + 1][side]
        box(METAL1, x - 0.15, lower_y - 0.23, x + 0.15, upper_y + 0.23)
vb_head, nb_head = legs[0][1], legs[5][1]
hwire(METAL2, VB_X - 0.2, vb_head[0] + 0.2, VB_TRACK)
stack(vb_head[0], VB_TRACK, 2, 3)
stack(*vb_head, 1, 3)
vwire(METAL3, vb_head[0], vb_head[1] - 0.2, VB_TRACK + 0.2)

# Diode xmbias at the nb end, sources up to the rail
xmbias = Mos("nmos", 1.0, 1.0, 2, 17.5, nb_head[1] + 0.39)
xmbias.bar((0, 1), xmbias.bottom - 0.6, xmbias.bottom - 0.18)
box(METAL1, nb_head[0] - 0.15, nb_head[1] - 0.13, xmbias.gate_centre(0), nb_head[1] + 0.13)
xmbias.extend(1, nb_head[1])
for index in (0, 2):
    xmbias.extend(index, VSS_RAIL)

# Run the filter's ends up the right side to the bank gates
# ib lands on the long gate line, and iop reaches the short one over it on fourth metal.
IOP_X, IB_X = 21.5, 22.5
ib_head, iop_head = legs[6][1], legs[15][1]
for head, x in ((ib_head, IB_X), (iop_head, IOP_X)):
    stack(*head, 1, 2)
    hwire(METAL2, head[0] - 0.2, x + 0.2, head[1])
    stack(x, head[1], 2, 3)
vwire(METAL3, IB_X, ib_head[1] - 0.2, gate_y + 0.2)
stack(IB_X, gate_y, 1, 3)
vwire(METAL3, IOP_X, iop_head[1] - 0.2, gate_y + 0.2)
stack(IOP_X, gate_y, 3, 4)
hwire(METAL4, IOP_X - 0.2, lower.gate_centre(LAST) + 0.2, gate_y, width=0.4)
stack(lower.gate_centre(LAST), gate_y, 1, 4)

# Miller capacitor left of the block, bottom plate on out, top plate on cz
CAP_SIDE = 72.11
cap_cell = kit_cell("cmim_w72p11_l72p11", "cmim", {"w": um(CAP_SIDE), "l": um(CAP_SIDE)})
block_bottom, block_top = legs[-1][1][1] - 0.7, ring[3] + 0.3
cap_x, cap_y = OUT_X - 1.1 - 0.6 - CAP_SIDE, (block_bottom + block_top - CAP_SIDE) / 2
top.add(gdstk.Reference(cap_cell, (snap(cap_x), snap(cap_y))))
out_tab = (OUT_UPPER + OUT_LOWER) / 2
box(METAL5, cap_x + CAP_SIDE, out_tab - 0.5, OUT_X + 0.3, out_tab + 0.5)
stack(OUT_X, out_tab, 3, 5)
stack(*cz_head, 1, 5)
box(METAL5, cz_head[0] - 0.5, cz_head[1] - 0.5, cz_head[0] + 0.5, cz_head[1] + 0.5)
box(TOP_VIA1, cz_head[0] - 0.21, cz_head[1] - 0.21, cz_head[0] + 0.21, cz_head[1] + 0.21)
box(TOP_METAL1, cap_x + CAP_SIDE - 1.0, cz_head[1] - 0.9, cz_head[0] + 0.9, cz_head[1] + 0.9)

# Write the layout
OUTPUT.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(str(OUTPUT))
print(f"wrote {OUTPUT.relative_to(ROOT)}")
