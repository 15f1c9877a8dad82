"""Sizing of lf_pump and lf_bias from the gm/ID tables."""

import math
import sys
from pathlib import Path

from gmid import read_tables, width_for

ROOT = Path(__file__).resolve().parents[1]

FINGER = 2e-6
UNIT_FINGERS = 2
LEG_FINGERS = 6
CROSS_FINGERS = 8
GENERATOR = 1e-6

# Each switch is a stacked pair of minimum length, each half dropping SWITCH_DROP at one finger's current,
# so that its foot can be parked at the far rail while the leg is idle. The halves are narrow, because the
# channel charge that a switch leaves on its tail reaches out.
SWITCH_LENGTH_UM = 0.13
SWITCH_DROP = {"nmos": 0.0078, "pmos": 0.0104}
SWITCH_GATE_DRIVE = 0.9

SINK_CASCODE_SHIFT = 0.15
SOURCE_CASCODE_SHIFT = 0.3

RPPD_SHEET = 260.0
RPPD_WIDTH_UM = 0.5

SMALL_UM = 0.5
SMALL_LENGTH_UM = 0.13
CMIM_PER_UM2 = 1.5e-15

# The sink fingers stay small, because the channel charge of a sink finger ends in out at every pulse
# and makes the short 16 uA pulses long. The PMOS fingers run at a high overdrive, which matches well
# in little area.
# kind, L um, gm/ID, table |Vds|
SOURCE = {"nmos": ("nmos", 2.0, 12, 0.15), "pmos": ("pmos", 2.0, 7.4, 0.3)}
CASCODE = {"nmos": ("nmos", 1.0, 19.5, 0.15), "pmos": ("pmos", 0.5, 11.6, 0.3)}

# The PMOS switch edge returns the channel charge that a PMOS finger draws from ipp. The value is per
# finger and comes from the pump_charge testbench at 16 uA. The sink side needs none.
COMPENSATION_PER_FINGER = 2.2e-15

# MIM decoupling of the gate and cascode lines, because a MOS capacitor leaks when fast and hot. Retune
# the compensation with the pump_charge testbench whenever one of these changes.
DECOUPLING = {"ibias": 9e-12, "ipp": 2.7e-12, "pcas": 2.25e-12, "ncas": 1.5e-12}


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
    """{(side, role): (W um, L um, gm/ID, Point)} for one 2 uA finger of every role."""
    fingers = {}
    for side in ("nmos", "pmos"):
        for role, choice in (("source", SOURCE), ("cascode", CASCODE)):
            kind, length, gm_id, vds = choice[side]
            width, point = width_for(tables, kind, length, gm_id, FINGER, vds)
            fingers[(side, role)] = (round(width, 2), length, gm_id, point)
        fingers[(side, "switch")] = (round(switch_width(tables, side, FINGER, SWITCH_DROP[side]), 2), SWITCH_LENGTH_UM, None, None)
    return fingers


def pump_rows(fingers):
    """Rows of name, W um of one finger, L um, gm/ID, drain current, fingers."""
    rows = []
    for side, prefix in (("nmos", "sink"), ("pmos", "source")):
        legs = [("unit", UNIT_FINGERS), ("leg", LEG_FINGERS)]
        if side == "pmos":
            legs.insert(0, ("ref", CROSS_FINGERS))
        for leg, count in legs:
            for role in ("cascode", "source", "switch", "foot"):
                width, length, gm_id, _ = fingers[(side, "switch" if role == "foot" else role)]
                rows.append((f"{prefix}_{leg}_{role}", width, length, gm_id, count * FINGER, count))
            if leg != "ref":
                for role in ("foot_park", "rest", "park"):
                    rows.append((f"{prefix}_{leg}_{role}", SMALL_UM, SMALL_LENGTH_UM, None, 0.0, 1))
    return rows


def bias_rows(fingers):
    """Rows of name, W um of one finger, L um, gm/ID, drain current, fingers."""
    rows = []

    # copy the pump's sink finger into every NMOS branch
    for name, count in (("nref", 1), ("npp", CROSS_FINGERS), ("nop", 1)):
        for role in ("cascode", "source", "switch", "foot"):
            width, length, gm_id, _ = fingers[("nmos", "switch" if role == "foot" else role)]
            rows.append((f"{name}_{role}", width, length, gm_id, count * FINGER, count))

    # feed the generators at the pump densities
    width, length, gm_id, _ = fingers[("nmos", "source")]
    rows.append(("pcas_sink", width, length, gm_id, GENERATOR, 2))
    scale = GENERATOR / FINGER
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
    """Rows of name, device, W um, L um, farads for the capacitors of lf_pump."""
    rows = []
    for leg, count in (("unit", UNIT_FINGERS), ("leg", LEG_FINGERS)):
        farads = COMPENSATION_PER_FINGER * count
        side_um = mim_side_um(farads)
        rows.append((f"source_{leg}_compensate", "cap_cmim", side_um, side_um, farads))
    for line, farads in DECOUPLING.items():
        side_um = mim_side_um(farads)
        rows.append((f"{line}_decouple", "cap_cmim", side_um, side_um, farads))
    return rows


def main(tables):
    fingers = size_fingers(tables)

    # report the finger bias points
    print("finger bias points at 2 uA, typical tables")
    for (side, role), (_, _, _, point) in fingers.items():
        if point is not None:
            print(f"  {side} {role}: Vgs {point.vgs:.3f} V, gain {point.gain:.0f}, fT {point.ft_hz / 1e6:.0f} MHz")

    # print one line per device kind
    print(f"{'device':24s} {'W um':>7s} {'L um':>6s} {'gm/ID':>6s} {'ID uA':>7s} {'fingers':>7s}")
    for title, rows in (("lf_pump", pump_rows(fingers)), ("lf_bias", bias_rows(fingers))):
        print(title)
        for name, width, length, gm_id, current, copies in rows:
            ratio = f"{gm_id:6.1f}" if gm_id else f"{'-':>6s}"
            print(f"{name:24s} {width:7.2f} {length:6.2f} {ratio} {current * 1e6:7.2f} {copies:7d}")
    for name, width, length, ohms in bias_resistors():
        print(f"{name:24s} {width:7.2f} {length:6.1f} {'rppd':>6s} {ohms / 1e3:6.0f}k")
    print("lf_pump capacitors")
    for name, device, width, length, farads in capacitor_rows():
        print(f"{name:24s} {width:7.2f} {length:6.2f} {device:>9s} {farads * 1e15:6.1f}f")


if __name__ == "__main__":
    main(read_tables(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/sizing/gmid.log"))
