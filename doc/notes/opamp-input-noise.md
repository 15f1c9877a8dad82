# Op-amp: input noise

The stretch row on input noise asks for 25 nV/rtHz at 1 MHz, read by the noise bench in TRACK as an estimate from .noise.

## What failed

The noise bench gives about 42 nV/rtHz at typical.

## Cause

At 1 MHz the pair is the largest share (about 22 nV/rtHz for each half, thermal and induced gate noise), followed by the NMOS mirror (about 13 nV/rtHz for each half) and by the bias reference mirrored 12 times into the second-stage load. The pair's gm is fixed near 55 uS by C_c of 2.5 pF and a unity-gain frequency of 3.5 MHz, and C_c cannot grow without breaking the 40 pF MIM budget or the 2 to 5 MHz budget. The rppd resistors do make noise (the two halves of R_z give about 4 nV/rtHz at the input).

## Fix

None within the current budgets, so the stretch row stays unmet. A series rppd between iop and the gate of xm7, with the gate capacitance of xm7 as the filter, would remove the mirrored reference noise and gain a few nV/rtHz.
