# Model: the slow corner after the noise work

The model bench sums the wake step from block simulations, and `make budget` sets it beside the transistors' wake step at every corner and level. Before the noise work the model read within 0.054 mV of the transistors everywhere. With the low-noise core (three times the pair's gate area, C_az of 24 pF, C_c of 7.8 pF), the rsel switches of the third range and S_b's narrower PMOS, the `make budget` run of 2026-12-21 (22:48 UTC, commit 12a7a1f) reads:

| Corner | Model minus transistors at 0.4, 0.6, 0.8 V |
|---|---|
| typ_1p20V_25C | -0.131, -0.133, -0.079 mV |
| slow_1p08V_m40C | -0.076, -0.261, -0.402 mV |
| fast_1p32V_85C | -0.154, -0.136, -0.094 mV |

An earlier run of the same day (21:25 UTC), before S_b's PMOS was narrowed, read -0.032, -0.222 and -0.294 mV at the slow corner.

## What is known

The transistor steps at the slow corner hardly moved with the new core (0.012 to 0.112 mV), while the model's injection term, which comes from the islands that the model's entry deck holds after a hold entry with the real op-amp, fell by 0.2 to 0.4 mV at 0.6 and 0.8 V. The op-amp's input error at the slow corner is small (-0.005 mV, design note on the op-amp's systematic offset), so the error term does not explain it. The entry deck holds x on an ideal integrator, and the larger C_az and C_c change how fast the op-amp settles at hold entry at -40 C, which is a likely place to look.

## Status

model_agreement judges the typical corner, where the model reads 0.079 to 0.133 mV low in the CI run of commit 24f01a3 (limit 0.5 mV), so no row is missed. The slow-corner gap is not fixed, and the error budget shows it.
