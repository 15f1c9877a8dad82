"""lf_opamp_core sizing from gm/ID tables"""

import math
import sys
from pathlib import Path

from gmid import read_tables, width_for

ROOT = Path(__file__).resolve().parents[1]

# currents
REFERENCE = 2e-6
TAIL = 8e-6
SECOND = 24e-6
CASCODE_BIAS = 2e-6
UNIT = 1e-6

# targets
UNITY_GAIN_HZ = 3.5e6
MILLER = 2.5e-12
CASCODE_DROP = 0.24
MAX_FINGER_UM = 5.0

# kit passives
RPPD_SHEET = 260.0
RPPD_WIDTH_UM = 0.5
CMIM_PER_UM2 = 1.5e-15

# C_c is what the filter leaves of the 40 pF MIM budget and the tail gives 3.2 V/us into it,
# so the unity-gain frequency fixes the pair's gm/ID.
PAIR_GM_ID = round(2 * math.pi * UNITY_GAIN_HZ * MILLER / (TAIL / 2), 1)

# name, kind, L um, gm/ID, drain current, |Vds| of the table, mirror group
DEVICES = [
    ("mref", "pmos", 2.0, 18, REFERENCE, 0.3, "pmos_mirror"),
    ("mtail", "pmos", 2.0, 18, TAIL, 0.3, "pmos_mirror"),
    ("m1", "pmos", 1.0, PAIR_GM_ID, TAIL / 2, 0.3, None),
    ("m2", "pmos", 1.0, PAIR_GM_ID, TAIL / 2, 0.3, None),
    ("m3", "nmos", 2.0, 10, TAIL / 2, 0.15, None),
    ("m4", "nmos", 2.0, 10, TAIL / 2, 0.15, None),
    ("m3c", "nmos", 1.0, 18, TAIL / 2, 0.3, "cascode"),
    ("m4c", "nmos", 1.0, 18, TAIL / 2, 0.3, "cascode"),
    ("m6", "nmos", 1.0, 10, SECOND, 0.15, None),
    ("m6c", "nmos", 1.0, 18, SECOND, 0.3, "cascode"),
    ("m7", "pmos", 2.0, 18, SECOND, 0.3, "pmos_mirror"),
    ("mbp", "pmos", 2.0, 18, CASCODE_BIAS, 0.3, "pmos_mirror"),
    ("mbias", "nmos", 1.0, 18, CASCODE_BIAS, 0.3, "cascode"),
]


def size_transistors(tables):
    """Rows of name, kind, W um, L um, gm/ID, drain current, fingers, finger width um, bias point."""
    rows = []
    for name, kind, length, gm_id, current, vds, group in DEVICES:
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
    """Rows of name, kind, W um, L um and value of the Miller capacitor and the two resistors."""
    second = next(row for row in rows if row[0] == "m6")
    gm_second = second[4] * second[5]
    side = math.sqrt(MILLER / CMIM_PER_UM2)

    # Put the zero past p2 with R_z near 1.6 / gm6, because C_L comes close to C_c in HOLD.
    nulling = 1.6 / gm_second
    drop = CASCODE_DROP / CASCODE_BIAS
    return [
        ("cc", "cap_cmim", side, side, MILLER),
        ("rz", "rppd", RPPD_WIDTH_UM, nulling / RPPD_SHEET * RPPD_WIDTH_UM, nulling),
        ("rbias", "rppd", RPPD_WIDTH_UM, drop / RPPD_SHEET * RPPD_WIDTH_UM, drop),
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
