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

## Attempts with the inner nodes parked

Once every inner node of a leg had a defined level between pulses (see Charge pump: pulses of a train that differ from the first), the mirrors were rebuilt for fewer terms. The sink fingers take their gate from the ibias diode itself, so the UP current passes one mirror. The DN current passes one NMOS crossing of eight fingers in lf_bias into a PMOS reference of eight fingers, and one PMOS mirror. Every finger is its own instance, and each reference carries the pump's switch pair as a replica. The spread of one mirror copy was measured first, with thirty copies of one diode in one run at the slow corner: 3.6% for a 1.29 by 2 um NMOS finger at gm/ID 15, 2.0% at four times the area, 1.1% at sixteen times, and 0.94% for a 4.61 by 2 um PMOS finger, which follows Pelgrom's law within 10%.

| Attempt | Sink finger | Source finger | 3 sigma of mismatch_pct, worst | Outcome |
|---|---|---|---|---|
| 4 | 2.58 by 4 um | 1.37 by 2 um | 6.1% over 40 samples (sigma 2.0%), slow, 4 uA | the sink fingers' channel charge made pump_offset 2.4 to 3.4 ns and sagged a 100 ns pulse at 16 uA by 7%, a met row's miss |
| 5 (cells) | 1.29 by 2 um | 1.37 by 2 um | 11.3% over the row's ten samples, slow, 4 uA | kept, because every pulse row holds |

The sink finger sets the spread, because it runs at gm/ID 12 to 15 to fit the stack into 0.30 V, and its area cannot grow without its channel charge growing with it. That charge leaves the finger at the end of every pulse and ends in out.

## Status

The row stays unmet at 11.3% (attempt 5). A closing design needs matched current sources that are not switched, so that their area costs no pulse charge, which a source-switched pump does not allow, or a trim.

## Later change

The steered legs of the design note "Charge pump: steered legs on sources that never switch" keep their sources on, so their area costs no pulse charge. They are sized by Pelgrom's law from the spreads above, at 0.6% a finger, and pump_mismatch_3sigma reads -1.84 to +1.95% over the three corners, both currents and out at 0.35 to 0.45 V, so the row is met.
