# Model: the slow corner after the noise work

The model bench sums the wake step from block simulations, and `make budget` sets it beside the transistors' wake step at every corner and level. Before the noise work the model read within 0.054 mV of the transistors everywhere. With the low-noise core (three times the pair's gate area, C_az of 24 pF, C_c of 7.8 pF) and the rsel switches of the third range, the `make budget` run of 2026-12-21 (21:25 UTC) reads:

| Corner | Model minus transistors at 0.4, 0.6, 0.8 V |
|---|---|
| typ_1p20V_25C | -0.088, -0.061, +0.029 mV |
| slow_1p08V_m40C | -0.032, -0.222, -0.294 mV |
| fast_1p32V_85C | -0.113, -0.063, +0.017 mV |

## What is known

The transistor steps at the slow corner hardly moved with the new core (0.029 to 0.159 mV), while the model's injection term, which comes from the islands that the model's entry deck holds after a hold entry with the real op-amp, fell by about 0.2 mV at 0.6 and 0.8 V. The op-amp's input error at the slow corner is small (-0.005 mV, design note on the op-amp's systematic offset), so the error term does not explain it. The entry deck holds x on an ideal integrator, and the larger C_az and C_c change how fast the op-amp settles at hold entry at -40 C, which is a likely place to look.

## Status

model_agreement judges the typical corner at 0.6 V, where the model reads 0.061 mV low (limit 0.5 mV), so no row is missed. The slow-corner gap is not fixed, and the error budget shows it.
