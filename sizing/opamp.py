"""lf_opamp_core sizing from gm/ID tables"""

import math
import sys
from pathlib import Path

from gmid import read_tables, width_for

ROOT = Path(__file__).resolve().parents[1]

# currents
REFERENCE = 2e-6
TAIL = 24e-6
SECOND = 32e-6
CASCODE_BIAS = 2e-6
UNIT = 1e-6

# targets
MILLER = 7.8e-12
CASCODE_DROP = 0.24
FILTER = 200e3
FILTER_LEGS = 10
MAX_FINGER_UM = 5.0
GRID_UM = 0.005

# Flicker noise of the pair falls with its gate area, and its gate current into n grows with it, so
# the area is three times that of the 2.97 by 1 um pair before it and C_az grew with it. Its gm/ID
# follows from that area and the tail current.
PAIR_LENGTH_UM = 0.5
PAIR_AREA_UM2 = 3 * 2 * 2.97 * 1.0

# kit passives
RPPD_SHEET = 260.0
RPPD_WIDTH_UM = 0.5
CMIM_PER_UM2 = 1.5e-15

# name, kind, L um, gm/ID (None where the width is given), drain current, |Vds| of the table, mirror group
DEVICES = [
    ("mref", "pmos", 2.0, 18, REFERENCE, 0.3, "pmos_mirror"),
    ("mtail", "pmos", 2.0, 18, TAIL, 0.3, "pmos_mirror"),
    ("m1", "pmos", PAIR_LENGTH_UM, None, TAIL / 2, 0.3, None),
    ("m2", "pmos", PAIR_LENGTH_UM, None, TAIL / 2, 0.3, None),
    ("m3", "nmos", 3.0, 7, TAIL / 2, 0.15, None),
    ("m4", "nmos", 3.0, 7, TAIL / 2, 0.15, None),
    ("m3c", "nmos", 1.0, 18, TAIL / 2, 0.3, "cascode"),
    ("m4c", "nmos", 1.0, 18, TAIL / 2, 0.3, "cascode"),
    ("m6", "nmos", 1.0, 10, SECOND, 0.15, None),
    ("m6c", "nmos", 1.0, 18, SECOND, 0.3, "cascode"),
    ("m7", "pmos", 2.0, 18, SECOND, 0.3, "pmos_mirror"),
    ("mbp", "pmos", 2.0, 18, CASCODE_BIAS, 0.3, "pmos_mirror"),
    ("mbias", "nmos", 1.0, 18, CASCODE_BIAS, 0.3, "cascode"),
]


def point_at_width(tables, kind, length, width, current, vds):
    """Bias point of a device of this width, interpolated in current density on the strong-inversion side."""
    points = tables[(kind, float(length), float(vds))]
    peak = max(range(len(points)), key=lambda index: points[index].gm_id)
    density = current / width
    branch = points[peak:]
    for low, high in zip(branch, branch[1:]):
        if low.id_per_um <= density <= high.id_per_um:
            share = (density - low.id_per_um) / (high.id_per_um - low.id_per_um)
            return type(low)(kind, float(length), float(vds), *(getattr(low, name) + share * (getattr(high, name) - getattr(low, name))
                                                              for name in ("vgs", "id_per_um", "gm_id", "gain", "ft_hz")))
    raise ValueError(f"{kind} L = {length} um: {density * 1e6:.3f} uA/um lies outside the table")


def size_transistors(tables):
    """Rows of name, kind, W um, L um, gm/ID, drain current, fingers, finger width um, bias point."""
    rows = []
    for name, kind, length, gm_id, current, vds, group in DEVICES:
        if gm_id is None:
            width = PAIR_AREA_UM2 / length
            point = point_at_width(tables, kind, length, width, current, vds)
            gm_id = point.gm_id
        else:
            width, point = width_for(tables, kind, length, gm_id, current, vds)

        # split mirror members into 1 uA units
        if group:
            fingers = round(current / UNIT)
            if abs(fingers * UNIT - current) > 1e-9:
                raise ValueError(f"{name}: {current * 1e6:.2f} uA is not a whole number of {group} units")
        else:
            fingers = math.ceil(width / MAX_FINGER_UM)
        finger = round(width / fingers, 2)
        rows.append((name, kind, finger * fingers, length, gm_id, current, fingers, finger, point))
    return rows


def size_passives(rows):
    """Rows of name, kind, W um, L um and value of the Miller capacitor and the three resistors."""
    second = next(row for row in rows if row[0] == "m6")
    gm_second = second[4] * second[5]
    side = math.sqrt(MILLER / CMIM_PER_UM2)

    # Put the zero near the unity-gain frequency with R_z = 2 / gm6, which adds phase in TRACK and in
    # the auto-zero loop, where C_az loads the output through S_az.
    nulling = 2 / gm_second
    drop = CASCODE_DROP / CASCODE_BIAS

    # Draw the filter as equal legs on the layout grid.
    leg = round(FILTER / RPPD_SHEET * RPPD_WIDTH_UM / FILTER_LEGS / GRID_UM) * GRID_UM
    filter_length = FILTER_LEGS * leg
    return [
        ("cc", "cap_cmim", side, side, MILLER),
        ("rz", "rppd", RPPD_WIDTH_UM, nulling / RPPD_SHEET * RPPD_WIDTH_UM, nulling),
        ("rbias", "rppd", RPPD_WIDTH_UM, drop / RPPD_SHEET * RPPD_WIDTH_UM, drop),
        ("rf", "rppd", RPPD_WIDTH_UM, filter_length, filter_length / RPPD_WIDTH_UM * RPPD_SHEET),
    ]


def main(tables):
    # print transistors
    rows = size_transistors(tables)
    for name, kind, width, length, gm_id, current, fingers, finger, point in rows:
        print(f"{name:6s} W {width:7.2f} um  L {length:4.2f} um  gm/ID {gm_id:5.1f}  ID {current * 1e6:6.2f} uA"
              f"  ({kind}, {fingers} x {finger:.2f} um, Vgs {point.vgs:.3f} V, gm/gds {point.gain:.0f})")

    # print passives
    for name, kind, width, length, value in size_passives(rows):
        shown = f"{value * 1e12:.2f} pF" if kind == "cap_cmim" else f"{value / 1e3:.1f} kOhm"
        print(f"{name:6s} W {width:7.2f} um  L {length:6.2f} um  ({kind}, {shown})")

    return rows


if __name__ == "__main__":
    log = ROOT / "build" / "sizing" / "gmid.log"
    print(f"sizing lf_opamp_core from {log}", file=sys.stderr)
    main(read_tables(log))
