# Wake: enable step with the 2.6 MOhm zero resistor

enable_step reads vctrl 9 us into TRACK against the wake read, with the pump enabled and up and dn low. With rsel = 2 the row enable_step_rsel2 read -0.079 to -0.163 mV at 85 C on the fast corner (limit 0.1 mV), worst at 0.8 V held, and -0.089 mV at the slow corner, 0.8 V held, with the op-amp core before the noise work (`signoff sim signoff/azlf.toml wake --at rsel=2 --at isel=2`, extracted op-amp core). With the low-noise core the CI run of commit 3697a0b read -0.079 to -0.179 mV at the fast corner, -0.104 mV at typical and -0.091 mV at the slow corner, all at 0.8 V.

## Cause

Two terms add, and both are read through R_z C_p C_I / (C_p + C_I), 4.9 us at 2.6 MOhm against 2.4 us at 1.3 MOhm.

1. Leakage into x. At 85 C on the fast corner the pump puts about 22 pA into x, and the gate current of the op-amp's pair, which drifts n, flows on through C_az into x: 12 pA with the old core, about 27 to 37 pA with the low-noise core, whose pair has three times the gate area. When S_b opens at TRACK entry, the share of that current that charges C_I must flow through R_z, so t settles about 31 pA x 2.6 MOhm x 0.94 = 0.076 mV below C_I's node with the old core, and 84% of that has formed 9 us later.
2. S_b's channel charge. When S_b opens, its channel charge lands on C_I's node, and the loop answers with a step of -Q / C_p on t that decays through R_z. A run that saved C_I's node showed +0.13 mV on it and -0.5 mV on t within 0.5 us of TRACK entry at 0.8 V held (about 1 fC), and 16% of that step remains at the read 9 us later. At 0.4 V the NMOS and PMOS charges of S_b cancel.

## Attempts

| Change | Fast corner, 0.8 V | Fast corner, 0.4 V |
|---|---|---|
| none (S_b NMOS 0.5/0.5, PMOS 1/0.5 um) | -0.163 mV | -0.079 mV |
| S_b NMOS 0.3/0.13, PMOS 0.6/0.13 um | -0.117 mV | not run |
| S_b on the t' side of its 150 kOhm resistor | -0.170 mV | not run |
| S_b NMOS and PMOS 0.3/0.13 um | -0.102 mV | -0.121 mV |
| S_b NMOS and PMOS 0.15/0.13 um | -0.102 mV | -0.123 mV |

The trials ran with the op-amp core before the noise work, each on the wake testbench's netlist by hand with the change in lf_filter and the same operating point. Shrinking both devices of S_b alike moved the step at 0.4 V the wrong way, because it left the PMOS's charge the larger share.

## Fix

The CI run of the low-noise core read enable_step_rsel2 at +0.007, -0.042 and -0.104 mV at 0.4, 0.6 and 0.8 V at typical, where the leakage is negligible, so S_b's charge alone falls by about 0.28 mV per volt of held level, with the PMOS's share growing with the level. A fit of that line gives the PMOS of 1 by 0.5 um about 5.6 times the NMOS's charge per volt of overdrive. S_b's PMOS is now 0.15 by 0.3 um, a tenth of its gate area, so that the two charges cancel near 0.75 V and the step stays within 0.05 mV at typical. The NMOS keeps 0.5 by 0.5 um, and the PMOS alone still shares the charge of C_p within the half cycle of WAKE at 0.8 V on the slow corner.

| Corner | enable_step_rsel2 at 0.4, 0.6, 0.8 V |
|---|---|
| typ_1p20V_25C | +0.044, not run, -0.005 mV |
| slow_1p08V_m40C | +0.043, +0.019, +0.014 mV |
| fast_1p32V_85C | -0.035, not run, -0.089 mV |

These come from `signoff sim signoff/azlf.toml wake --at rsel=2 --at isel=2` on a copy with the narrow PMOS. The CI run of commit 24f01a3 reads -0.089 to +0.044 mV over the three corners and levels, and enable_step at rsel 0 and 1 stays within -0.069 mV. The leakage term remains, so the fast corner at 0.8 V keeps only about 0.01 mV of margin to the limit.
