# Auto-zero: gate leakage of the S_x dummy

S_x ties the summing node x to vref through HOLD and opens at wake, about 20 ns before S_t closes the loop again. A half-size NMOS dummy (xdx, 0.4 by 0.4 um, source and drain on x, gate on sx_b) took back the channel charge that S_x leaves on x when it opens.

## What failed

The x_leakage testbench, with the switches as in TRACK and x held at 0.40 V, read 338 pA into x at fast_1p32V_85C against the 40 pA of the row x_leakage. lf_autozero gave 113 pA of it and the pump 225 pA. At typical lf_autozero gave 9.5 pA of 14.9 pA.

## Cause

The dummy is on through the whole of TRACK, with its gate at vdd over x, and its gate current flows into x. S_x itself is off with no voltage across it. Any MOS dummy on x has to sit on through TRACK, because it takes the charge back by turning on at wake.

The charge that the dummy saves is small. Once S_t has closed, x is a virtual ground, so the charge that S_x leaves on x ends on C_p, and on C_I and C_p together once S_r and S_b have closed. It moves vctrl by q / (C_I + C_p), and S_x leaves electrons, so vctrl rises. Without the dummy, S_x of 0.8 by 0.4 um leaves 1.64 fC at the fast corner, 0.057 mV on the 28.8 pF of C_I and C_p at cap bcs.

## Fix

The dummy was removed, and S_x is now 0.5 by 0.3 um, the narrowest device at the shortest channel of its range that keeps 10 kOhm at 0.40 V on the slow corner. That halves the charge and the diffusion edge on x. The ports sx_b and az_b of lf_autozero are gone, because neither drives a device in the cell since the dummies went. lf_phases still makes both, for its own edge ordering.

| On x in lf_autozero | Before | After |
|---|---|---|
| NMOS gate edge of diffusion | 1.6 um (S_x drain 0.8, dummy source and drain 2 x 0.4) | 0.5 um (S_x drain) |
| gates at vdd over x through TRACK | one (xdx, 0.16 um2) | none |

The variants below were compared. The leakage is lf_autozero's share in the x_leakage testbench at fast_1p32V_85C, which is the same at isel 0 and 1. The charge is what S_x and its dummy leave on x at wake, read from a block run outside the project: a copy of the model's switch-charge deck with lf_autozero and lf_phases, x on the ideal integrator, and n, vout and t held by sources, so that only S_x and its dummy reach x. The on-resistance is ron_x_kohm of switch_ron at slow_1p08V_m40C.

| S_x and dummy | Leakage, fast | Charge, fast, typical, slow | On-resistance, slow |
|---|---|---|---|
| 0.8 by 0.4 um, half-size dummy (before) | +112.8 pA | 0.00, 0.00, 0.00 fC | 5.5 kOhm |
| 0.8 by 0.4 um, dummy of 0.15 by 0.13 um | +0.80 pA | -1.34, -0.96, -0.61 fC | 5.5 kOhm |
| 0.8 by 0.4 um, no dummy | -0.21 pA | -1.64, -1.21, -0.82 fC | 5.5 kOhm |
| 0.6 by 0.3 um, no dummy | -0.16 pA | -0.99, -0.75, -0.53 fC | 7.4 kOhm |
| 0.5 by 0.3 um, no dummy (chosen) | -0.13 pA | -0.83, -0.62, -0.44 fC | 9.1 kOhm |
| 0.4 by 0.3 um, no dummy | -0.11 pA | -0.67, -0.50, -0.35 fC | 11.7 kOhm, misses switch_ron_x |

A minimum dummy takes back only 0.3 fC, mostly through its overlap capacitance, and adds about 1 pA. A capacitor from sx_b to x would take charge back without leakage, but the smallest cap_cmim (1.14 um square, about 2.1 fF) would put about 2.5 fC onto x at 1.32 V, three times what the chosen S_x leaves, and its charge follows vdd, not the overdrive of S_x. That is a hand calculation and was not run.

## Figures

lf_autozero's share of the current into x, x_leakage testbench, isel 0 and 1 alike, schematic:

| Corner | Before | After | Total into x after |
|---|---|---|---|
| typ_1p20V_25C | +9.48 pA | -0.015 pA | +5.35 pA |
| slow_1p08V_m40C | +0.61 pA | -0.0016 pA | -0.021 pA |
| fast_1p32V_85C | +112.78 pA | -0.13 pA | +224.89 pA |

The wake testbench, nominal, at each corner and held level, with the extracted op-amp core and the other cells from their schematics (`signoff sim signoff/azlf.toml wake --corner CORNER --samples 0`). Each cell gives the figure before and after the change, at 0.4, 0.6 and 0.8 V held.

| Corner | rsel | step_mv | enable_step_mv |
|---|---|---|---|
| typ_1p20V_25C | 0 | 0.007, 0.085, 0.189 / 0.034, 0.112, 0.216 | -0.026, -0.034, -0.044 / -0.014, -0.022, -0.032 |
| typ_1p20V_25C | 1 | -0.112, 0.125, 0.434 / -0.086, 0.151, 0.461 | -0.019, -0.021, -0.022 / -0.012, -0.014, -0.015 |
| slow_1p08V_m40C | 0 | 0.022, 0.076, 0.143 / 0.040, 0.094, 0.161 | -0.004, -0.012, -0.023 / -0.003, -0.011, -0.022 |
| slow_1p08V_m40C | 1 | -0.029, 0.133, 0.342 / -0.011, 0.151, 0.359 | -0.004, -0.005, -0.005 / -0.004, -0.004, -0.005 |
| fast_1p32V_85C | 0 | 0.052, 0.125, 0.216 / 0.111, 0.184, 0.276 | -0.435, -0.451, -0.458 / -0.298, -0.314, -0.321 |
| fast_1p32V_85C | 1 | -0.146, 0.140, 0.477 / -0.086, 0.199, 0.538 | -0.257, -0.270, -0.276 / -0.175, -0.188, -0.194 |

droop_mv did not change by more than 0.0001 mV. It reads 0.0043, 0.0022 and 0.0003 mV at typical, 0.0005, 0.0002 and 0.0000 mV at slow, and 0.101, 0.072 and 0.043 mV at the fast corner (0.4, 0.6 and 0.8 V held, both rsel codes).

The step rose by 0.018 mV at slow, 0.027 mV at typical and 0.060 mV at the fast corner. The charge of S_x accounts for 0.012, 0.019 and 0.029 mV of that (0.44, 0.62 and 0.83 fC on 35.2, 32 and 28.8 pF). At the fast corner the dummy's 113 pA no longer pulls vctrl down through WAKE either, which fits the larger rest there, though no run separated the two. Over ten mismatch samples at the fast corner with 0.8 V held, wake_step reads 0.272 and 0.280 mV at the mean minus and plus 3 sigma (`signoff sim signoff/azlf.toml wake --corner fast_1p32V_85C --at vhold=0.8`), within 2 mV and the 1 mV of the stretch row. enable_step improved by a third at the fast corner, where it is still missed, now from the pump's 225 pA alone. It is met at typical and slow.

The other rows on the switch network, after the change: switch_ron_x reads 9.13 kOhm at slow_1p08V_m40C (5.52 before), and S_az and S_t are unchanged. autozero_phase_margin reads 70.3, 77.2 and 63.7 degrees at typical, slow and fast (67.3, 73.0 and 61.5 before). model_agreement reads -0.027 to -0.016 mV at typical (`signoff sim signoff/azlf.toml model --corner typ_1p20V_25C --samples 0`).

The steered pump that came after (see Charge pump: steered legs on sources that never switch) puts 16 pA into x at the fast corner, and enable_step is met there.
