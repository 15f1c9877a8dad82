"""Sizing of lf_pump and lf_bias from the gm/ID tables."""

import math
import sys
from pathlib import Path

from gmid import read_tables, width_for

ROOT = Path(__file__).resolve().parents[1]

FINGER = 2e-6
GENERATOR = 1e-6

# fingers of each matched group, 2 uA each
UNIT_FINGERS = 2
LEG_FINGERS = 6
SOURCE_REF_FINGERS = 2
SINK_REF_FINGERS = 8
BIAS_FINGERS = {"nref": 1, "npp": 2, "nop": 1}

# Current spread of one finger over the gm/ID that it runs at, times the root of its gate area, in
# % V um. Both values come from thirty copies of one mirror at the slow corner (3.6% for a 1.29 by
# 2 um NMOS finger at gm/ID 15, 0.94% for a 4.61 by 2 um PMOS finger at gm/ID 7.4).
SPREAD = {"nmos": 3.6 / 15 * math.sqrt(1.29 * 2), "pmos": 0.94 / 7.4 * math.sqrt(4.61 * 2)}

# Spread of one finger, so that UP against DN at 4 uA, two fingers against eight on each side, stays
# under 0.7% at one sigma.
FINGER_SPREAD_PCT = 0.6

# kind, gm/ID, table |Vds|
SOURCE = {"nmos": ("nmos", 9, 0.15), "pmos": ("pmos", 7.4, 0.3)}

# kind, L um, gm/ID, table |Vds|, fingers a device
# The NMOS cascode runs in weak inversion so that it stays saturated at 0.35 V on out when fast and hot.
# One PMOS cascode serves two fingers, so that a 4 uA leg puts one narrow device on out.
CASCODE = {"nmos": ("nmos", 1.0, 22, 0.15, 1), "pmos": ("pmos", 0.3, 8, 0.3, 2)}

# Steering switches of a 4 uA leg, minimum length; every other switch scales with its current. The
# NMOS drops about 12 mV at the slow corner. The PMOS is as narrow as the 0.35 V of source headroom
# allows (about 0.1 V at the slow corner), because its drain edge on the parked node leaks into out.
SWITCH_UM = {"nmos": 0.5, "pmos": 0.3}
SWITCH_LENGTH_UM = 0.13
PARK_UM = (0.15, 0.13)
MIN_WIDTH_UM = 0.15

# 1 uA leg of the third range
# Two PMOS fingers in series read 1% above half a finger in the kit's model, so the PMOS source is one
# finger of twice the length. Its cascode at the narrowest width leaves it about 40 mV more Vds than
# the reference, which it takes back by a 1% narrower finger.
LOW_CURRENT = 1e-6
LOW_PMOS_NARROWING = 0.01

SINK_CASCODE_SHIFT = 0.25
SOURCE_CASCODE_SHIFT = 0.35

RPPD_SHEET = 260.0
RPPD_WIDTH_UM = 0.5
CMIM_PER_UM2 = 1.5e-15

# MIM decoupling of the cascode lines, because a MOS capacitor leaks when fast and hot
DECOUPLING = {"pcas": 2.25e-12, "ncas": 1.5e-12}


def lengths(tables, kind):
    """Table lengths of one kind, in rising order."""
    return sorted({length for (table_kind, length, _) in tables if table_kind == kind})


def size_source(tables, side):
    """(W um, L um, gm/ID, Point) of one 2 uA source finger: the shortest table L that reaches the area."""
    kind, gm_id, vds = SOURCE[side]
    area = (gm_id * SPREAD[side] / FINGER_SPREAD_PCT) ** 2
    for length in lengths(tables, kind):
        width, point = width_for(tables, kind, length, gm_id, FINGER, vds)
        if width * length >= area:
            return round(width, 2), length, gm_id, point
    raise ValueError(f"{kind}: no table length reaches {area:.1f} um2 at gm/ID {gm_id}")


def size_fingers(tables):
    """{(side, role): (W um, L um, gm/ID, Point)} for one 2 uA finger of the source and the cascode."""
    fingers = {}
    for side in ("nmos", "pmos"):
        fingers[(side, "source")] = size_source(tables, side)
        kind, length, gm_id, vds, share = CASCODE[side]
        width, point = width_for(tables, kind, length, gm_id, share * FINGER, vds)
        fingers[(side, "cascode")] = (math.ceil(width * 10 - 1e-9) / 10 if share > 1 else round(width, 2), length, gm_id, point)
    return fingers


def spread_pct(fingers, side):
    """Current spread of one source finger from its area."""
    width, length, gm_id, _ = fingers[(side, "source")]
    return gm_id * SPREAD[side] / math.sqrt(width * length)


def leg_rows(fingers, side, leg, count):
    """Rows of name, W um, L um, gm/ID, drain current, copies for one steered leg or reference."""
    prefix = "sink" if side == "nmos" else "source"
    current = count * FINGER
    switch_copies = max(1, round(current / (2 * FINGER)))
    switch_um = SWITCH_UM[side] * min(1.0, current / (2 * FINGER))
    cascode_copies = max(1, count // CASCODE[side][4])
    rows = []
    width, length, gm_id, _ = fingers[(side, "source")]
    rows.append((f"{prefix}_{leg}_source", width, length, gm_id, current, count))
    for role in ("switch", "spill"):
        rows.append((f"{prefix}_{leg}_{role}", round(switch_um, 2), SWITCH_LENGTH_UM, None, current, switch_copies))
    width, length, gm_id, _ = fingers[(side, "cascode")]
    for role in ("cascode", "dump"):
        rows.append((f"{prefix}_{leg}_{role}", width, length, gm_id, current, cascode_copies))
    rows.append((f"{prefix}_{leg}_park", *PARK_UM, None, 0.0, 1))
    return rows


def low_leg_rows(fingers):
    """Rows of the 1 uA leg, whose sources are fingers of twice the length.

    Two NMOS fingers in series make the sink, and one PMOS finger of twice the length the source,
    narrowed for the larger Vds that its short cascode leaves it. The cascodes keep the density of the
    others, and the NMOS switches keep the unit leg's width, whose edge charge balances the DN side's.
    """
    rows = []
    for side in ("nmos", "pmos"):
        prefix = "sink" if side == "nmos" else "source"
        width, length, gm_id, _ = fingers[(side, "source")]
        if side == "nmos":
            rows.append((f"{prefix}_low_source", width, length, gm_id, LOW_CURRENT, 2))
        else:
            rows.append((f"{prefix}_low_source", round(width * (1 - LOW_PMOS_NARROWING), 2), 2 * length, gm_id,
                         LOW_CURRENT, 1))
        switch_um = SWITCH_UM["nmos"] if side == "nmos" else MIN_WIDTH_UM
        for role in ("switch", "spill"):
            rows.append((f"{prefix}_low_{role}", switch_um, SWITCH_LENGTH_UM, None, LOW_CURRENT, 1))
        width, length, gm_id, _ = fingers[(side, "cascode")]
        share = CASCODE[side][4]
        cascode_um = max(MIN_WIDTH_UM, round(width * LOW_CURRENT / (share * FINGER), 2))
        for role in ("cascode", "dump"):
            rows.append((f"{prefix}_low_{role}", cascode_um, length, gm_id, LOW_CURRENT, 1))
        rows.append((f"{prefix}_low_park", *PARK_UM, None, 0.0, 1))
    return rows


def pump_rows(fingers):
    """Rows of name, W um, L um, gm/ID, drain current, copies of lf_pump."""
    rows = []
    for side in ("nmos", "pmos"):
        for leg, count in (("unit", UNIT_FINGERS), ("leg", LEG_FINGERS)):
            rows += leg_rows(fingers, side, leg, count)
    rows += low_leg_rows(fingers)

    # references keep a conducting switch and a cascode like a leg, without the dummy path
    for side, name, count in (("pmos", "source_ref", SOURCE_REF_FINGERS), ("pmos", "sink_feed", SINK_REF_FINGERS),
                              ("nmos", "sink_ref", SINK_REF_FINGERS)):
        for role in ("source", "switch", "cascode"):
            row = next(row for row in leg_rows(fingers, side, "x", count) if row[0].endswith(f"_x_{role}"))
            rows.append((f"{name}_{role}", *row[1:]))
    return rows


def bias_rows(fingers):
    """Rows of name, W um, L um, gm/ID, drain current, copies of lf_bias."""
    rows = []
    for name, count in BIAS_FINGERS.items():
        for role in ("source", "switch", "cascode"):
            row = next(row for row in leg_rows(fingers, "nmos", "x", count) if row[0].endswith(f"_x_{role}"))
            rows.append((f"{name}_{role}", *row[1:]))

    # feed the generators at the pump densities
    # The PMOS generator devices keep a quarter of the 4 uA cascode's W/L at twice its length.
    width, length, gm_id, _ = fingers[("nmos", "source")]
    rows.append(("pcas_sink", width, length, gm_id, GENERATOR, 2))
    width, length, gm_id, _ = fingers[("pmos", "cascode")]
    rows.append(("pcas_diode", round(width / 2, 2), 2 * length, gm_id, GENERATOR, 1))
    rows.append(("ncas_source", round(width / 2, 2), 2 * length, gm_id, GENERATOR, 1))
    width, length, gm_id, _ = fingers[("nmos", "cascode")]
    rows.append(("ncas_diode", round(width * GENERATOR / FINGER, 2), length, gm_id, GENERATOR, 1))
    return rows


def bias_resistors():
    """Rows of name, W um, L um, ohms of the rppd under each cascode generator."""
    rows = []
    for name, current, shift in (("rpcas", 2 * GENERATOR, SOURCE_CASCODE_SHIFT), ("rncas", GENERATOR, SINK_CASCODE_SHIFT)):
        ohms = shift / current
        rows.append((name, RPPD_WIDTH_UM, round(ohms / RPPD_SHEET * RPPD_WIDTH_UM, 1), ohms))
    return rows


def mim_side_um(farads):
    """Side of a square cap_cmim of this value."""
    return round(math.sqrt(farads / CMIM_PER_UM2), 2)


def main(tables):
    fingers = size_fingers(tables)

    # report the finger bias points and spreads
    print("finger bias points at 2 uA, typical tables")
    for (side, role), (_, _, _, point) in fingers.items():
        print(f"  {side} {role}: Vgs {point.vgs:.3f} V, gain {point.gain:.0f}, fT {point.ft_hz / 1e6:.0f} MHz")
    for side in ("nmos", "pmos"):
        print(f"  {side} source spread {spread_pct(fingers, side):.2f}% a finger")
    unit = math.sqrt(sum(spread_pct(fingers, side) ** 2 for side in ("nmos", "pmos")) * (1 / UNIT_FINGERS + 1 / SINK_REF_FINGERS))
    print(f"  UP against DN at 4 uA: {unit:.2f}% at one sigma")

    # print one line per device kind
    print(f"{'device':24s} {'W um':>7s} {'L um':>6s} {'gm/ID':>6s} {'ID uA':>7s} {'copies':>7s}")
    for title, rows in (("lf_pump", pump_rows(fingers)), ("lf_bias", bias_rows(fingers))):
        print(title)
        for name, width, length, gm_id, current, copies in rows:
            ratio = f"{gm_id:6.1f}" if gm_id else f"{'-':>6s}"
            print(f"{name:24s} {width:7.2f} {length:6.2f} {ratio} {current * 1e6:7.2f} {copies:7d}")
    for name, width, length, ohms in bias_resistors():
        print(f"{name:24s} {width:7.2f} {length:6.1f} {'rppd':>6s} {ohms / 1e3:6.0f}k")
    print("lf_pump capacitors")
    for line, farads in DECOUPLING.items():
        side_um = mim_side_um(farads)
        print(f"{line + '_decouple':24s} {side_um:7.2f} {side_um:6.2f} {'cap_cmim':>9s} {farads * 1e15:6.1f}f")


if __name__ == "__main__":
    main(read_tables(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/sizing/gmid.log"))
