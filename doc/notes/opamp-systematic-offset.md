# Op-amp: systematic offset and the model's op-amp sweep

The model bench reads the op-amp's input error against its output level from a DC sweep in unity feedback (model deck opamp_dc.sp), with vout stepped from vref to vref + 0.4 V. It then interpolates that error at each held level, 0.4, 0.6 and 0.8 V, and stops when a level lies outside the sweep by more than 1 mV.

## What failed

With the mirror xm3, xm4 at 2.97 by 3 um (gm/ID 5), the model bench stopped at the fast corner with "level 0.8 V lies outside the op-amp sweep". The sweep on the extracted core reached only 0.7976 V, because the op-amp's input error was -2.4 mV there, against -1.1 mV at typical and -0.6 mV at the slow corner.

## Cause

The sweep sets vout to n plus a fixed shift, so an input error moves every level with it. The error is systematic. The mirror diode holds d1 at the Vgs of xm3 at 12 uA, while d2 sits at the Vgs that xm6 needs for 32 uA. At gm/ID 5 d1 stood 0.14 V above d2 at the fast corner, and the first stage, whose pair now has L = 0.5 um, has a gain near 60 there, so the pair needed 2.4 mV to hold d2 apart from d1. The old core ran xm3 and xm6 at the same density, so d1 and d2 were close and the error was 0.2 mV at typical.

## Fix

xm3 and xm4 are 4.55 by 3 um (gm/ID 7), so that their Vgs at 12 uA is within 50 mV of that of xm6 at 32 uA (d1 minus d2 is 24 mV at typical, 3 mV at the slow corner and 50 mV at the fast corner, drift testbench at 0.6 V held). The input error on the extracted core is now -0.24 mV at typical, -0.005 mV at the slow corner and -0.71 mV at the fast corner (model bench, opamp_dc block), and the pair's gate current fell with d1. The mirror's gm is now a third of the pair's, which the noise figures in Op-amp: input noise include.
