# Charge pump: MIM decoupling of the bias lines

Each source gate line and both cascode lines of lf_pump are held by a cap_cmim to the rail of the devices they bias, vss for the sink gates and ncas, vdd for the source gates and pcas. MIM is used because a MOS capacitor leaks gate current at the fast corner (0.5 to 0.6 nA on a gate line and 5.8 nA on pcas at 1.32 V and 85 C), and that current loads the mirror or the bias branch that holds the line.

| Devices | Line | Value | Side |
|---|---|---|---|
| xsink_unit_decouple, xsink_leg_decouple | sink gate to vss | 1.5 pF | 31.62 um |
| xsource_unit_decouple, xsource_leg_decouple | source gate to vdd | 1.35 pF | 30 um |
| xpcas_decouple | pcas to vdd | 2.25 pF | 38.73 um |
| xncas_decouple | ncas to vss | 0.13 pF | 9.31 um |

These values are part of the charge balance of every pulse, together with the gate charge compensation (see Charge pump: charge per pulse). If you change one of them, retune the compensation with the pump_charge testbench. Note that the kit's cap_cmim follows the capacitor corner (0.9 times its value at the fast corner and 1.1 times at the slow corner), while a MOS capacitor at a fixed bias hardly moves.

## What failed

A first version used MIM capacitors of the values written beside the MOS capacitors they replaced (1 pF on each gate line, 2 pF on pcas and 0.1 pF on ncas). The charge of one 25 ns DN pulse at 16 uA then fell from -2.4% to -4.3% at typical and from -1.4% to -4.0% at the fast corner.

## Cause

The MOS capacitors were larger than their labels. Their size had been taken from the gate capacitance of a device in saturation (gm / 2 pi fT), but with drain, source and bulk tied to one rail a MOS capacitor has no pinch-off and shows about one and a half times that. An AC analysis at the operating point of each line gave these values at all three corners.

| MOS capacitor | Label | Measured |
|---|---|---|
| sink gate, nmos 11.85 um square | 1 pF | 1.49 to 1.51 pF |
| source gate, pmos 11.38 um square | 1 pF | 1.37 to 1.38 pF |
| pcas, pmos 13.67 um square | 2 pF | 2.21 to 2.27 pF |
| ncas, nmos 3.44 um square | 0.1 pF | 0.128 to 0.131 pF |

The PMOS compensation of 5 fF a finger had been set against about 1.38 pF on each source gate line. With 1 pF, the channel charge that the compensation leaves moved the gate further, so each DN pulse delivered less charge.

## Fix

The MIM capacitors take the values that the MOS capacitors really had: 1.5 pF on the sink gate lines, 2.25 pF on pcas and 0.13 pF on ncas. The source gate lines get 1.35 pF, which gives the same DN charge at typical with isel = 1 as before (-2.46% against -2.44%). The compensation capacitors were unchanged by this step. The PMOS one was lowered later, from 5 to 4.5 fF a finger, for the pulses of a train.

The 1 pF version brought the DN figure of the increment testbench with isel = 1 within 5% (4.2% at typical). It did so only because each DN pulse was short by 4%, so it was not kept, and the open question of Increment: charge of a pulse train into the loop remained until its fifth attempt.

## Figures

Worst value of each row over the three corners, both isel settings and out at 0.35 to 0.45 V, on the schematic. All three columns use the same testbenches and the same other cells.

| Row | MOS capacitors | MIM at the labelled values | MIM, final |
|---|---|---|---|
| pump_mismatch | +0.440% | +0.440% | +0.440% |
| pump_disabled_leakage | 100.18 pA | 100.22 pA | 100.22 pA |
| pump_idle_leakage | 102.36 pA | 102.40 pA | 102.40 pA |
| pump_charge_up | +2.47% | +2.55% | +2.50% |
| pump_charge_down | -2.44% | -4.26% | -2.46% |
| increment_up | +3.78% | +3.88% | +3.82% |
| increment_down | +5.58% | +4.21% | +5.56% |

The pump's DC currents rise by about 0.02% at the fast corner, because the mirrors no longer supply gate current, and this accounts for most of the small rise of the UP figures there.

## Later change

The source-switched legs that this note describes were replaced by steered legs on sources that never switch (see Charge pump: steered legs on sources that never switch). No source, gate line or tail moves at a pulse edge any more, and the compensation capacitors and the gate-line decoupling of this note are gone. The rows of this note stay met.
