# Increment: why the DN figure reads high with isel = 1

Each DN leg of lf_pump is a PMOS source switched at its tail, under a PMOS cascode held by pcas. The node between the source and its cascode (source_unit_mid, source_leg_mid) has no defined level between pulses. While a leg is disabled its park device holds the node at vss. When a pulse ends, the cascode drains the node into out in weak inversion, so it falls only slowly. At typical it is at 0.98 V during a pulse, 0.66 V 1 us later and 0.61 V 6 us later, when the next pulse of a train begins. The sink side has no such memory.

## What failed

The row increment_down read 5.5% at typical with isel = 1, against 5%, while the pump_charge testbench gave -2.5% for one DN pulse (see Increment: charge of a pulse train into the loop, What is still wrong).

## Cause

The figure was split into its parts with a 0 V source in series with the pump output of the DN copy and with the current of the source that holds x of the capacitance copy. Typical corner, isel = 1:

| Part | Figure |
|---|---|
| Charge into x over the eight pulses against 8 I t | +4.24% |
| Fall of vctrl times (C_I + C_p) against that charge | +0.17% |
| C of the testbench against C_I + C_p | +1.06% |
| error_down_pct | +5.54% |

Two causes remain, the memory of the mid nodes and the capacitance that the testbench reads.

### Memory of the mid nodes

In the increment testbench the first DN pulse delivers 3.3% too little and each of the other seven 5.3% too much. Before the first pulse the mid nodes are still near vss (-0.05 V) from HOLD, before the others they are at 0.61 V. A pulse that starts from a low mid node spends part of its charge raising the node and the cascode channel, and that charge reaches out only over the following microseconds. The pump_charge testbench starts from the operating point, where the leakage of the off park devices has pulled the idle mid nodes down to 0.13 V (leg) and 0.02 V (unit), so it measures a first pulse. The PMOS compensation of 5 fF a finger was set on that first pulse, so the pulses of a train carry too much.

A train of DN pulses, one every 6.25 us into a held output at 0.40 V, shows the same split at every corner. The charge is integrated over the whole cycle after each pulse.

| Corner | isel | First pulse | Later pulses |
|---|---|---|---|
| typical | 1 | -2.1% | +5.0% |
| typical | 0 | -0.7% | +1.7% |
| slow | 1 | +0.8% | +3.3% |
| fast | 1 | -2.0% | +1.9% |

An UP train at typical with isel = 1 gives +0.5% for every pulse. Note that the first pulse also depends on how long the pump has been enabled. With the enable raised 1.2 us before the pulse, the mid nodes start at -0.15 V and the pulse is 6.5% short.

### Capacitance of the testbench

The step current of the capacitance copy also charges the capacitance of t, t', the body of R_z and the switch junctions to the substrate, which takes no part in the transfer from x to vctrl. The charge into the x side of the same copy gives 32.04 pF at typical, which agrees with C_I + C_p from the kit model, while the testbench reads 32.38 pF. Every increment figure, UP and DN, therefore reads 1.06% high at typical and 2.1% high at the fast corner (29.46 pF against 28.86 pF). The testbench is left as it is, because a corrected C would ease both rows. When you compare an increment figure with a pump_charge figure, allow for this offset.

## Experiments

Typical corner, isel = 1, with one change at a time.

| Experiment | error_down_pct | Charge into x against 8 I t |
|---|---|---|
| None | 5.54% | +4.24% |
| One pulse instead of eight | -1.57% | -3.1% |
| Pump output held at 0.40 V by an ideal source | (no fall) | +4.26% |
| One more DN pulse a cycle before the eight | 5.32% | +5.3% |
| Start from 0.65 V | 5.54% | +4.25% |
| Start from 0.55 V, vout down to 0.27 V | 5.54% | +4.25% |
| Summing-node capacitor 6 pF, x up to 0.45 V | 5.53% | +4.25% |
| Read 30 us later | 5.59%, against 5.56% at the usual time in the same run | |

The swing of x, the output swing of the op-amp, S_t, the junctions on x and t and the time of the reading do not explain the excess.

## Pulses without memory

These changes give every pulse the same start, but none of them is usable.

| Change | Result |
|---|---|
| Park devices driven by the DN decode, so that the mid nodes go to vss after every pulse | each pulse 24.6% short, because the cascode channel charge is lost to vss |
| Mid nodes returned to out between pulses through an NMOS pair, park devices kept | every pulse +4.3%, but the idle pump sinks 2.2 nA and the disabled pump 0.8 nA at the fast corner through the off devices |
| The same with PMOS park devices on the enables | every pulse +4.2% at typical, +2.4% slow, +6.1% fast, but the idle pump sources 0.84 nA at the fast corner, from the PMOS sources at Vgs = 0 now draining into out |
| NMOS pull-down of 0.15 by 40 um on each mid node, gate on ipn | each pulse 10 to 11% short at every corner. A longer device is worse, because its gate capacitance adds to the node. |

A pulse without memory needs the mid nodes at a defined level between pulses, with the cascode off and no path from the PMOS sources into out.

## Fix

Lowering the PMOS compensation from 5 to 4.5 fF a finger (xsource_unit_compensate 9 fF, 2.45 um square, xsource_leg_compensate 27 fF, 4.24 um square) places it between the first pulse and the pulses of a train. Worst figures over out = 0.35 to 0.45 V:

| Corner | isel | increment_down before | increment_down after | pump_charge_down before | pump_charge_down after |
|---|---|---|---|---|---|
| typical | 0 | 2.58% | 2.07% | -0.81% | -1.32% |
| typical | 1 | 5.54% | 3.98% | -2.46% | -4.00% |
| slow | 0 | 1.44% | 0.78% | +0.09% | -0.64% |
| slow | 1 | 3.24% | 1.57% | +0.66% | -1.20% |
| fast | 0 | 3.09% | 2.60% | -0.05% | -0.53% |
| fast | 1 | 4.23% | 2.73% | -1.98% | -3.49% |

Both rows keep about 1% of margin at typical. The UP rows move by less than 0.01%. Pump mismatch and leakage, supply current, op-amp gain and phase margin do not move, and the wake step at 0.8 V stays at 0.185 mV (typical) and 0.239 mV (fast). The filter's MIM is unchanged at 35 pF.

At the crossing sf, 1.20 V, 25 C, increment_down falls from 6.4% to 4.9% with isel = 1 and is met. At ff, 1.32 V, 85 C with wcs capacitors it improves from 8.1% to 6.5% and still misses. There the pump itself delivers +5.8% on DN and +3.2% on UP, because the MIM compensation follows the capacitor corner while the channel charge does not.

## Later change

The memory of the mid nodes is gone, because every inner node of the pump now sits at a defined level between pulses (see Charge pump: pulses of a train that differ from the first). The first and later pulses of a train agree within 0.05%, and the compensation is set for all of them at once. The capacitance that the testbench reads is unchanged.

## Later change

The pump no longer switches its sources, and its compensation capacitors are gone (see Charge pump: steered legs on sources that never switch). With the steered pump both increments read at most 3.6% at the three corners (fast, isel = 0, CI run of 2026-12-21) and 3.0% at the five crossings (make crossings of 2026-12-21).
