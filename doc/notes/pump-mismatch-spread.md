# Charge pump: up/down mismatch over mismatch samples

The locked row pump_mismatch judges the UP against the DN current of lf_pump without mismatch. The own row pump_mismatch_3sigma judges the same figure (`mismatch_pct` of the pump testbench) over ten fixed-seed mismatch samples, as mean plus and minus three sigma, at every corner, both currents and out at 0.35 to 0.45 V, against the same 3%.

## What failed

Every point misses. The spread hardly depends on out.

| Corner | isel | Sigma of mismatch_pct | Mean minus and plus 3 sigma |
|---|---|---|---|
| typ_1p20V_25C | 0 | 4.4% | -12.9 to 13.4% |
| typ_1p20V_25C | 1 | 3.4% | -10.4 to 10.2% |
| slow_1p08V_m40C | 0 | 5.2% | -15.6 to 16.0% |
| slow_1p08V_m40C | 1 | 4.1% | -12.6 to 12.2% |
| fast_1p32V_85C | 0 | 3.7% | -10.7 to 11.6% |
| fast_1p32V_85C | 1 | 2.9% | -8.6 to 8.9% |

At the typical corner the UP current alone spreads by 3.6% and the DN current by 5.0% (one sigma), both at 4 uA.

## Cause

The UP and DN currents reach the pump through separate 1:1 NMOS mirrors of lf_bias (xnpref_source and xnpp_source) and through the NMOS mirror of the pump's sink (xsink_ref_source against the unit and leg sources). Every one of these is a 1.29 um by 2 um finger, or two of them. The kit gives the NMOS a threshold mismatch of 3.9 mV um, so a single finger has about 2.4 mV of sigma, which is near 3% of current at gm/ID 12. Four such terms do not cancel between UP and DN, and together they are of the order of the 4 to 5% seen. The PMOS mirrors contribute little, because the PMOS fingers are larger (4.61 um by 2 um) and the kit gives 2.2 mV um.

## Attempts

Three larger sets of matched sources were tried. Each kept W/L, and so Vgs and the headroom, and scaled both W and L of the sources in the UP and DN mirrors. Attempts 2 and 3 also fed the sink reference from the pump's own source reference at 8 uA, which left one NMOS and one PMOS mirror in the ratio. The compensation capacitors were retuned for each with the pump_charge testbench.

| Attempt | NMOS scale | PMOS scale | 3 sigma of mismatch_pct, worst | pump_charge UP, isel = 1 | Outcome |
|---|---|---|---|---|---|
| 1 | 4 | 2.5 | 1.8% (typical only) | -8.0 to +4.6% | charge per pulse out of its 5% |
| 2 | 3.2 | 1.6 | 2.2% | -4.5 to +5.5% | charge per pulse out of its 5% |
| 3 | 2.6 | 1.3 | 2.6% | -3.1 to +4.0% | match and charge per pulse met, but increment_up read 6.4% at the fast corner with isel = 1 and increment_down 10.5% at typical with isel = 1 |

A larger switched source hands more channel charge to out at each edge, and its gate line recovers with the gm of the reference diode, so the charge per pulse moves with the corner in a way that one set of compensation capacitors cannot cancel. The increment testbench also collects the slow relaxation of the tail and mid nodes after each pulse, which the short window of pump_charge leaves out.

## Status

None of the attempts is in the cells, because attempt 3 turns increment_up, a met row, into a miss. The row stays unmet at 8.6 to 16.0% (mean plus and minus 3 sigma). A closing design needs either a lower gm/ID in the matched sources, so that less area gives the same match, or a defined, fast relaxation of the tail and mid nodes after each pulse, so that larger sources no longer move the increment.
