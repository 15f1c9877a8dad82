# Charge pump: leakage while enabled and idle

Between phase-detector pulses lf_pump is enabled with up and dn both low. Any net current at out in this state is integrated by the loop filter just like a pulse, so it must stay under 0.5 nA in magnitude at every corner, for both isel settings and with out anywhere from 0.35 to 0.45 V. The pump testbench prints it as `idle_pa`, positive when sourced into out. It is read from two operating points of the enabled, idle pump (before the UP point and after the DN point), and the larger magnitude is printed.

## What failed

At the fast corner the idle pump sank 1.2 nA with isel = 0 and 6.3 nA with isel = 1. The increment testbench integrates this over eight reference cycles (50 us) against 3.2 pC, so at the fast corner the UP increment read about +13% and the DN increment -5%, against a limit of 5%.

## Cause

An operating point at the fast corner with isel = 1 and out at 0.40 V shows that nearly all of the current runs through the sink legs.

| Device | Current | Path |
|---|---|---|
| xsink_leg_switch | 5.7 nA | tail to vss, Vgs = 0, 0.32 V across it |
| xsink_leg_cascode | 5.1 nA | out to the mid node |
| xsink_unit_switch | 1.9 nA | tail to vss |
| xsink_unit_cascode | 1.3 nA | out to the mid node |
| xsink_leg_park, xsink_unit_park (off) | 0.6 nA each | vdd to the tail |
| xsource_leg_cascode, xsource_unit_cascode | 0.15 nA | out to the mid node |

Each NMOS switch of L = 0.2 um leaks at Vgs = 0 when fast and hot, and that current can only be supplied through the source and the cascode from out. The tail floats up to about 0.33 V, where the source, at Vgs = -17 mV, carries the switch leakage less what the off park device feeds in. The cascode cannot block this path because ncas (0.38 V at this corner) is close to out, so the mid node simply follows out.

The PMOS legs add only about -0.15 nA, through the mid node of each leg that sits near vss. Before the PMOS tails were held at their own gates, the leakage of the PMOS switches (about 6.8 nA) ran through the PMOS sources into out and cancelled roughly half of the sink leakage, which is why the net idle current read -3 nA then. The tail rest now returns that leakage to the gate line, which exposed the full sink leakage.

Note that parking the sink tail at vdd between pulses does not work. The sink gate (0.31 V when fast) is only 40 to 140 mV below out, so a tail at vdd drives the source in reverse, and the idle pump then sourced up to 6.6 nA with out at 0.35 V.

## Fix

| Change | Devices | Effect |
|---|---|---|
| Every NMOS switch, the reference replica included, is a stacked pair of 0.68 um halves, each dropping 5 mV at 2 uA a finger | xsink_*_switch, xsink_*_foot | the same 10 mV drop as the single switch |
| The park PMOS moved from the tail to the foot between the halves and is driven by up_unit and up_leg | xsink_unit_park, xsink_leg_park | the foot sits at vdd whenever the switch is off, so the upper half sees a negative Vgs from either end |
| Sink compensation lowered from 2 fF to 1.75 fF a finger | xsink_*_compensate | takes back the extra UP charge of the higher tail rest voltage |

With no leakage into the tail, the tail settles at the mid node (0.3999 V against 0.4000 V), and the source carries no current. The lower half now leaks from vdd to vss through the park device, so that current shows up in the supply only. The disabled state works as before, because up_unit and up_leg are low whenever the pump or the leg is disabled.

The tail now rises to the mid node after each UP pulse instead of stopping near 0.33 V, and it takes that charge from out. This raised the UP charge by up to 1% at typical, which the smaller compensation capacitors cancel.

## Figures after the fix

Idle current `idle_pa` in pA, at out = 0.35, 0.40 and 0.45 V.

| Corner | isel | Before | After |
|---|---|---|---|
| typical | 0 | -9.6, -11.3, -12.6 | +0.9, +0.2, -0.6 |
| typical | 1 | -54.6, -58.7, -61.0 | +1.1, +0.4, -0.4 |
| slow | 0 | 0.0, -0.09, -0.32 | -0.03, -0.11, -0.34 |
| slow | 1 | +0.09, +0.01, -0.12 | +0.05, -0.03, -0.15 |
| fast | 0 | -1196, -1237, -1255 | +101, +91, +82 |
| fast | 1 | -6234, -6348, -6390 | +102, +92, +83 |

What remains at the fast corner is the same current that the disabled pump shows (`leak_pa`), mostly the drain junctions at out.

Charge error of the pump_charge testbench in percent, over out = 0.35, 0.40 and 0.45 V.

| Corner | isel | UP before | UP after | DN before | DN after |
|---|---|---|---|---|---|
| typical | 0 | +1.6 | +1.7 to +1.8 | -0.8 to -0.7 | -0.8 to -0.7 |
| typical | 1 | -0.3 to -0.1 | 0.0 to +0.3 | -2.4 to -2.3 | -2.4 to -2.2 |
| slow | 0 | +0.8 to +1.1 | +0.8 to +1.1 | -0.1 to 0.0 | -0.1 to 0.0 |
| slow | 1 | -1.6 to -0.1 | -1.7 to -0.2 | +0.1 to +0.3 | +0.1 to +0.3 |
| fast | 0 | +2.5 to +2.7 | +2.3 to +2.5 | -0.4 | +0.1 |
| fast | 1 | +1.5 to +1.6 | 0.0 | -3.8 to -3.7 | -1.4 to -1.2 |

The DN figures at the fast corner improved because the DN integration window no longer collects 1.5 us of idle leakage.

The DC figures of the pump testbench are unchanged. Mismatch stays between -0.14% and +0.44%, the disabled leakage at most 100 pA, and the sink output resistance at 16 uA at typical is 2.0, 3.5 and 4.0 MOhm at 0.30, 0.40 and 0.50 V. Note that at the fast corner the sink output resistance is only 0.73 MOhm at 0.30 V, both before and after this change, and 2.7 and 3.1 MOhm at 0.40 and 0.50 V.

## Later change

The sink tails now rest on their mid nodes and the mid nodes on out, so the sink source has no Vds between pulses. The stacked switches and their foot parks stay, with minimum-length halves. The PMOS mid nodes are parked on out too, and the gate and junction leakage of the PMOS devices on them, mostly at the cascode drains, is what remains at out: 190 to 260 pA at the fast corner, larger than before, because a floating mid node used to rise until its leakage fell. The PMOS cascodes are 0.5 um long to keep that small.

## Later change

The source-switched legs that this note describes were replaced by steered legs on sources that never switch (see Charge pump: steered legs on sources that never switch). No source, gate line or tail moves at a pulse edge any more, and the compensation capacitors and the gate-line decoupling of this note are gone. The rows of this note stay met.
