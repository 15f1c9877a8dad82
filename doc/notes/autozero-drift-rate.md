# Auto-zero: offset drift while tracking

In TRACK the inverting input n of the op-amp floats on C_az, and the loop holds n still. Any leakage into n therefore crosses C_az and moves the stored offset at I / C_az, and the next wake step carries the whole change. The drift testbench reads that rate as `drift_mv_per_ms`, positive when n rises against x, and the own row drift_rate bounds it to 3 mV/ms, so that 100 us of TRACK moves the offset by at most 0.3 mV.

## What failed

With C_az of 2 pF and the schematic of the op-amp, the row missed at the fast corner.

| Corner | Leakage into n | C_az | Drift | TRACK for 0.3 mV |
|---|---|---|---|---|
| typ_1p20V_25C | 4.9 pA | 2.00 pF | 2.47 mV/ms | 122 us |
| slow_1p08V_m40C | 1.9 pA | 2.20 pF | 0.84 mV/ms | 356 us |
| fast_1p32V_85C | 13.5 pA | 1.80 pF | 7.48 mV/ms | 40 us |

The figures hardly move with the held level (0.4 to 0.8 V), because S_az sees at most 0.4 V across its off channel and adds well under 0.1 pA.

## Cause

Nearly all of the current is gate leakage of the PMOS input pair into n. It grows from 1.9 pA on the slow corner at -40 C to 13.5 pA on the fast corner at 85 C. C_az is also 10% small at the fast corner, because the fast corner takes the bcs capacitors.

## Fix

C_az went to 5 pF (57.7 um square) first. The schematic of the op-amp then read 3.00 mV/ms at the fast corner, where the bcs capacitors make C_az 4.5 pF, which left no margin, and the extracted core read 2.55 mV/ms (118 us of TRACK).

C_az is now 8 pF (73 um square), and S_az is 1.2 um wide instead of 0.6 um, because S_az and C_az place a pole in the auto-zero feedback and the wider switch keeps that loop's margin at 61 degrees on the fast corner. With the extracted core at 0.8 V held (signoff sim of the drift testbench):

| Corner | C_az | Leakage into n | Drift | TRACK for 0.3 mV |
|---|---|---|---|---|
| typ_1p20V_25C | 8.0 pF | 4.4 pA | 0.55 mV/ms | 549 us |
| slow_1p08V_m40C | 8.8 pF | 1.7 pA | 0.20 mV/ms | 1,517 us |
| fast_1p32V_85C | 7.2 pF | 11.4 pA | 1.58 mV/ms | 190 us |

## The larger input pair

For low noise the op-amp's pair went to three times its gate area (8 x 4.46 by 0.5 um a side at 12 uA), and C_az to 24 pF (126.5 um square) with it, see Op-amp: gate current of the larger pair. S_az kept its width, and the auto-zero loop keeps 76 degrees at the fast corner. With the extracted core at 0.8 V held (signoff sim of the drift testbench):

| Corner | C_az | Leakage into n | Drift | TRACK for 0.3 mV |
|---|---|---|---|---|
| typ_1p20V_25C | 24.0 pF | 8.6 pA | 0.36 mV/ms | 833 us |
| slow_1p08V_m40C | 26.4 pF | 2.9 pA | 0.11 mV/ms | 2,734 us |
| fast_1p32V_85C | 21.6 pF | 26.8 pA | 1.24 mV/ms | 242 us |
