# Op-amp: gate current of the larger pair

The gate current of xm1 flows into n, which floats on C_az in TRACK, and the row drift_rate bounds the drift to 3 mV/ms at every corner. Before this change the pair leaked 11.3 pA into 7.2 pF at the fast corner (1.57 mV/ms).

## What failed

A pair of twice the gate area, 2 x 11.88 by 0.5 um at 10 uA a side, leaked 32.5 pA at the fast corner (drift testbench, schematic core, C_az of 8 pF), 2.9 times as much for twice the area. The drift read 4.5 mV/ms.

## Cause

The gate current does not scale with area alone. A single PMOS biased like the pair at ff, 85 C (source at 0.72 V, gate servoed to 10 uA) shows three parts:

| Device | Drain | Gate current |
|---|---|---|
| 2 x 11.88 / 0.5 um | 0.48 V | 32.4 pA |
| 2 x 11.88 / 0.5 um | 0.40 V | 27.5 pA |
| 2 x 11.88 / 0.5 um | 0.30 V | 20.9 pA |
| 2 x 5.94 / 1 um, same area | 0.48 V | 40.5 pA |
| 2 x 2.97 / 1 um at 4 uA, the old pair | 0.45 V | 16.3 pA |

The overlap at the drain leaks in proportion to the width and grows as d1 rises above the gate, and d1 sits at the Vgs of the mirror, which had risen with the pair's current. A longer gate for the same area needs more Vsg, and its channel leaks more.

## Fix

The pair keeps L = 0.5 um, the length that leaks least for its area, and C_az grew with the gate area to 24 pF. The mirror runs at gm/ID 7, which keeps d1 at 0.43 V at typical and 0.40 V at the fast corner, level with the gate. On the schematic core the pair then leaks 36.8 pA at the fast corner, 1.7 mV/ms on 21.6 pF.

The extracted core leaks less, 26.8 pA at the fast corner (1.24 mV/ms, drift testbench at 0.8 V held). The extracted devices carry pre_layout=0, and the kit's model then shortens the gate overlap (lov), which lowers the overlap current. Read the schematic figure as the upper bound.
