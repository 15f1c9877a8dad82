"""Wake step of the auto-zeroed loop filter from block figures"""

import math
from dataclasses import dataclass

BOLTZMANN = 1.380649e-23


@dataclass(frozen=True)
class Blocks:
    """Figures of the block simulations at one corner and held level, in SI units"""

    # op-amp input error at the held level and at vref, and the gate capacitance of n
    error_level: float
    error_reference: float
    gate: float

    # capacitance of the switch network in WAKE and HOLD
    proportional: float     # C_p, x to t
    integrating: float      # C_I, x to the island behind R_z
    autozero: float         # C_az, x to n
    summing_total: float    # everything on x
    control_total: float    # everything on t in HOLD
    island_total: float     # everything on the C_I island in HOLD
    inverting_total: float  # everything on n in WAKE, less the op-amp's gate

    # t and the C_I island in HOLD against t before hold entry, with the real op-amp, and x - vref then
    entry_control: float
    entry_island: float
    entry_summing: float

    # the same islands with x held at vref, and the charge given x from S_x opening until relaxed
    held_control: float
    held_island: float
    charge_wake: float

    # S_az's step on n with the op-amp in unity feedback
    autozero_step: float

    # leakage into t and the island in HOLD, into x in WAKE, and the drift rate of x in TRACK
    leak_control: float
    leak_island: float
    leak_summing: float
    drift_rate: float       # leakage into n over C_az, V/s; x moves the other way

    # relaxation path from t to the island once S_r and S_b close
    relax_resistance: float

    # integrated noise on n in HOLD, and the temperature
    hold_noise: float
    temperature: float


@dataclass(frozen=True)
class Timing:
    """Phase lengths of the wake bench, from its sleep waveform and the sequencer's cycle counts"""

    drift_before_hold: float = 25e-6  # S_az opens at the first wake until S_x closes in the second HOLD
    drift_before_read: float = 6.25e-6  # S_az opens at the second wake until the read
    hold: float = 50e-6
    wake: float = 6.25e-6
    relax: float = 3.125e-6  # S_r closes half a cycle into WAKE


def feedback(blocks):
    """C = C_p + C_I, the capacitance that the loop charges from x to t"""
    return blocks.proportional + blocks.integrating


def share_control(blocks):
    """Part of a move of x that t follows while it floats in HOLD"""
    return blocks.proportional / blocks.control_total


def share_island(blocks):
    """Part of a move of x that the C_I island follows while it floats in HOLD"""
    return blocks.integrating / blocks.island_total


def summing_ground(blocks):
    """C_s, capacitance from x to ground outside C_p, C_I and C_az"""
    return blocks.summing_total - blocks.proportional - blocks.integrating - blocks.autozero


def settle_share(blocks):
    """Charge that x's settled offset takes from the feedback capacitors, over C: 1 + C_s / C"""
    return 1 + summing_ground(blocks) / feedback(blocks)


def follow_share(blocks):
    """Charge that t and the island give back when S_x pulls x to vref, over C and the move of x"""
    return (blocks.proportional * share_control(blocks)
            + blocks.integrating * share_island(blocks)) / feedback(blocks)


def residual_offset(blocks, drift_time):
    """x - vref after auto-zero: the gain error and S_az's charge, then the drift since S_az opened

    n keeps its charge once S_az opens, so x absorbs the change of n between HOLD and tracking,
    scaled by the capacitance on n over C_az.
    """
    load = 1 + (blocks.inverting_total - blocks.autozero + blocks.gate) / blocks.autozero
    settled = (blocks.error_level - blocks.error_reference - blocks.autozero_step) * load
    return settled - blocks.drift_rate * drift_time


def wake_step(blocks, timing=Timing()):
    """Wake step in volts, split into its terms

    Charge on x is kept from S_x opening on. Then C s = (C_s + C) after + C_p a_t + C_I a_c - q, where
    a_t and a_c are t and the island in HOLD against t before hold entry, after the x - vref that
    the loop tracked at (before) has been pulled to zero, and q is the charge that the switches put on
    x after S_x opens. The charge deck gives q from its held islands and the charge that it gives x.
    """
    capacitance = feedback(blocks)
    settle = settle_share(blocks)
    follow = follow_share(blocks)

    terms = {}
    terms["offset"] = residual_offset(blocks, 0.0) * (settle - follow)
    terms["drift"] = blocks.drift_rate * (timing.drift_before_hold * follow - timing.drift_before_read * settle)
    entry = (blocks.proportional * (blocks.entry_control + share_control(blocks) * blocks.entry_summing)
             + blocks.integrating * (blocks.entry_island + share_island(blocks) * blocks.entry_summing))
    held = blocks.proportional * blocks.held_control + blocks.integrating * blocks.held_island
    terms["injection"] = (entry - held + blocks.charge_wake) / capacitance
    terms["droop"] = (share_control(blocks) * blocks.leak_control
                      + share_island(blocks) * blocks.leak_island) * timing.hold / capacitance
    terms["pump_leakage"] = -blocks.leak_summing * timing.wake / capacitance
    terms["relaxation"] = relaxation(blocks, timing)
    return terms


def relaxation(blocks, timing):
    """What remains at the read of the gap between t and the island when S_r closes

    The gap is that of the islands in HOLD plus the move of t that carries x to its settled offset
    through C_p alone.
    """
    series = blocks.proportional * blocks.integrating / feedback(blocks)
    tau = blocks.relax_resistance * series
    after = residual_offset(blocks, timing.drift_before_read)
    carry = feedback(blocks) * settle_share(blocks) * after / blocks.proportional
    gap = carry + blocks.entry_control - blocks.entry_island
    return gap * blocks.integrating / feedback(blocks) * math.exp(-timing.relax / tau)


def noise_estimate(blocks):
    """Standard deviation of the wake step from the noise that S_az samples at each wake

    The two auto-zeros are independent, so the noise enters through both offsets. An estimate,
    because ngspice's transient is noiseless and .noise sees HOLD as a static circuit.
    """
    return math.hypot(settle_share(blocks), follow_share(blocks)) * blocks.hold_noise


def ktc(blocks):
    """kT/C of C_az alone, for comparison with the integrated noise"""
    return math.sqrt(BOLTZMANN * (blocks.temperature + 273.15) / blocks.autozero)


def total(terms):
    return sum(terms.values())
