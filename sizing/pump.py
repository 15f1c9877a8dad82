"""Sizing of lf_pump and lf_bias from the gm/ID tables."""

import math
import sys
from pathlib import Path

from gmid import read_tables, width_for

ROOT = Path(__file__).resolve().parents[1]

FINGER = 2e-6
UNIT = 4e-6
LEG_UNITS = 3
GENERATOR = 1e-6

SWITCH_LENGTH_UM = 0.2
SWITCH_DROP = 0.01
SWITCH_GATE_DRIVE = 0.9

# Each NMOS switch is a stacked pair, so that an idle sink tail sees no switch leakage. The foot between
# the two is pulled to vdd while the switch is off, and each half takes half the drop.
STACKED_SWITCH = {"nmos": True, "pmos": False}

# The sink shift is kept low so that the sink cascode stays saturated with 0.30 V at out.
SINK_CASCODE_SHIFT = 0.15
SOURCE_CASCODE_SHIFT = 0.2

RPPD_SHEET = 260.0
RPPD_WIDTH_UM = 0.5

SMALL_UM = 0.5
SMALL_LENGTH_UM = 0.2
LOGIC_NMOS_UM = 0.5
LOGIC_PMOS_UM = 1.0
LOGIC_LENGTH_UM = 0.13

# The switch gate that falls as a PMOS leg turns on (rises for NMOS) feeds this charge back onto the
# source gate. Both values are per source finger and come from the pump_charge testbench, the PMOS one
# at typical and the NMOS one over the three corners after the switch stack was added.
COMPENSATION_PER_FINGER = {"nmos": 1.75e-15, "pmos": 5e-15}
CMIM_PER_UM2 = 1.5e-15

# The gate and cascode lines are decoupled with MIM, because a MOS capacitor leaks 0.5 to 6 nA of gate
# current when fast and hot, which loads the mirror that holds the line. The compensation above was set
# with these values, so retune it with the pump_charge testbench whenever one of them changes.
DECOUPLING = {"nmos": 1.5e-12, "pmos": 1.35e-12}

# The PMOS cascode line is held stiff. The NMOS one is left partly soft, because its dip during an UP
# pulse offsets the charge that the sink tail hands to out after the pulse.
CASCODE_DECOUPLING = {"pmos": 2.25e-12, "nmos": 0.13e-12}

# kind, L um, gm/ID, table |Vds|
SOURCE = {"nmos": ("nmos", 2.0, 12, 0.15), "pmos": ("pmos", 2.0, 12, 0.15)}
CASCODE = {"nmos": ("nmos", 3.0, 20, 0.15), "pmos": ("pmos", 1.0, 12, 0.3)}


def current_at(tables, kind, length_um, vgs, vds=0.15):
    """Drain current per um at this Vgs, interpolated in the table of this L and |Vds|."""
    points = tables[(kind, float(length_um), float(vds))]
    for low, high in zip(points, points[1:]):
        if low.vgs <= vgs <= high.vgs:
            share = (vgs - low.vgs) / (high.vgs - low.vgs)
            return low.id_per_um + share * (high.id_per_um - low.id_per_um)
    raise ValueError(f"{kind} L = {length_um} um: Vgs {vgs} V is outside the table")


def switch_width(tables, kind, current, drop):
    """Width that drops this voltage at this current, from the chord conductance at |Vds| = 0.15 V."""
    siemens_per_um = current_at(tables, kind, SWITCH_LENGTH_UM, SWITCH_GATE_DRIVE) / 0.15
    return current / (siemens_per_um * drop)


def size_fingers(tables):
    """{(side, role): (W um, L um, gm/ID, Point)} for one 2 uA finger of every mirror role."""
    fingers = {}
    for side in ("nmos", "pmos"):
        for role, choice in (("source", SOURCE), ("cascode", CASCODE)):
            kind, length, gm_id, vds = choice[side]
            width, point = width_for(tables, kind, length, gm_id, FINGER, vds)
            fingers[(side, role)] = (round(width, 2), length, gm_id, point)
        drop = SWITCH_DROP / 2 if STACKED_SWITCH[side] else SWITCH_DROP
        fingers[(side, "switch")] = (round(switch_width(tables, side, FINGER, drop), 2), SWITCH_LENGTH_UM, None, None)
    return fingers


def pump_rows(fingers):
    """Rows of name, W um of one copy, L um, gm/ID, drain current, copies."""
    rows = []
    unit_fingers = round(UNIT / FINGER)

    # build each stack from reference fingers
    for side, prefix in (("nmos", "sink"), ("pmos", "source")):
        roles = ("foot", "switch", "source", "cascode") if STACKED_SWITCH[side] else ("switch", "source", "cascode")
        for role in roles:
            width, length, gm_id, _ = fingers[(side, "switch" if role == "foot" else role)]
            rows.append((f"{prefix}_ref_{role}", width, length, gm_id, FINGER, 1))
            rows.append((f"{prefix}_unit_{role}", width, length, gm_id, UNIT, unit_fingers))
            if role == "source":
                for index in range(1, LEG_UNITS + 1):
                    rows.append((f"{prefix}_leg_{role}{index}", width, length, gm_id, UNIT, unit_fingers))
            else:
                rows.append((f"{prefix}_leg_{role}", width, length, gm_id, LEG_UNITS * UNIT, LEG_UNITS * unit_fingers))

    # add gate steering and parking
    for prefix in ("sink", "source"):
        for leg in ("unit", "leg"):
            for role in ("pass_n", "pass_p", "clamp", "park"):
                rows.append((f"{prefix}_{leg}_{role}", SMALL_UM, SMALL_LENGTH_UM, None, 0.0, 1))

    # add the PMOS tail rest switches
    for leg in ("unit", "leg"):
        for role in ("rest", "rest_enable"):
            rows.append((f"source_{leg}_{role}", LOGIC_NMOS_UM, LOGIC_LENGTH_UM, None, 0.0, 1))

    # add the decode gates
    rows.append(("logic_n", LOGIC_NMOS_UM, LOGIC_LENGTH_UM, None, 0.0, 1))
    rows.append(("logic_p", LOGIC_PMOS_UM, LOGIC_LENGTH_UM, None, 0.0, 1))
    return rows


def bias_rows(fingers):
    """Rows of name, W um of one copy, L um, gm/ID, drain current, copies."""
    rows = []

    # copy the pump fingers into every 2 uA mirror
    for name in ("ref", "op", "pp", "pref"):
        for role in ("source", "cascode"):
            width, length, gm_id, _ = fingers[("nmos", role)]
            rows.append((f"n{name}_{role}", width, length, gm_id, FINGER, 1))
    for name in ("pref", "pn"):
        for role in ("source", "cascode"):
            width, length, gm_id, _ = fingers[("pmos", role)]
            rows.append((f"p{name}_{role}", width, length, gm_id, FINGER, 1))

    # scale the generators to GENERATOR at the pump densities
    scale = GENERATOR / FINGER
    width, length, gm_id, _ = fingers[("nmos", "source")]
    rows.append(("pcas_sink", round(width * scale, 2), length, gm_id, GENERATOR, 1))
    width, length, gm_id, _ = fingers[("pmos", "cascode")]
    rows.append(("pcas_diode", round(width * scale, 2), length, gm_id, GENERATOR, 1))
    rows.append(("ncas_source", round(width * scale, 2), length, gm_id, GENERATOR, 1))
    width, length, gm_id, _ = fingers[("nmos", "cascode")]
    rows.append(("ncas_diode", round(width * scale, 2), length, gm_id, GENERATOR, 1))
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


def capacitor_rows():
    """Rows of name, device, W um, L um, farads for the gate-line capacitors of lf_pump."""
    rows = []
    unit_fingers = round(UNIT / FINGER)

    # size the compensation capacitors per leg
    for side, prefix in (("nmos", "sink"), ("pmos", "source")):
        for leg, count in (("unit", unit_fingers), ("leg", LEG_UNITS * unit_fingers)):
            farads = COMPENSATION_PER_FINGER[side] * count
            side_um = mim_side_um(farads)
            rows.append((f"{prefix}_{leg}_compensate", "cap_cmim", side_um, side_um, farads))

    # size the gate line decoupling
    for side, prefix in (("nmos", "sink"), ("pmos", "source")):
        farads = DECOUPLING[side]
        side_um = mim_side_um(farads)
        for leg in ("unit", "leg"):
            rows.append((f"{prefix}_{leg}_decouple", "cap_cmim", side_um, side_um, farads))

    # size the cascode line decoupling
    for name, kind in (("ncas_decouple", "nmos"), ("pcas_decouple", "pmos")):
        farads = CASCODE_DECOUPLING[kind]
        side_um = mim_side_um(farads)
        rows.append((name, "cap_cmim", side_um, side_um, farads))
    return rows


def main(tables):
    fingers = size_fingers(tables)

    # report the finger bias points
    print("finger bias points at 2 uA, typical tables")
    for (side, role), (_, _, _, point) in fingers.items():
        if point is not None:
            print(f"  {side} {role}: Vgs {point.vgs:.3f} V, gain {point.gain:.0f}, fT {point.ft_hz / 1e6:.0f} MHz")

    # print one line per device
    print(f"{'device':24s} {'W um':>7s} {'L um':>6s} {'gm/ID':>6s} {'ID uA':>7s} {'copies':>6s}")
    for title, rows in (("lf_pump", pump_rows(fingers)), ("lf_bias", bias_rows(fingers))):
        print(title)
        for name, width, length, gm_id, current, copies in rows:
            ratio = f"{gm_id:6.0f}" if gm_id else f"{'-':>6s}"
            print(f"{name:24s} {width:7.2f} {length:6.2f} {ratio} {current * 1e6:7.2f} {copies:6d}")
    for name, width, length, ohms in bias_resistors():
        print(f"{name:24s} {width:7.2f} {length:6.1f} {'rppd':>6s} {ohms / 1e3:6.0f}k")
    print("lf_pump capacitors")
    for name, device, width, length, farads in capacitor_rows():
        print(f"{name:24s} {width:7.2f} {length:6.2f} {device:>9s} {farads * 1e15:6.1f}f")


if __name__ == "__main__":
    main(read_tables(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/sizing/gmid.log"))
