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

## Fix

None is in the cells yet, so the row is unmet. Three sigma within 3% needs about 1% of sigma, so the NMOS mirror devices of the UP and DN paths need several times their area or a lower gm/ID.
