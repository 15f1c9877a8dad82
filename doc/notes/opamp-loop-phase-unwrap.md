# Op-amp: phase unwrapping in the loop bench

The loop bench sets its operating point with 1 TH inductors and reads the loop gain by Tian's method between 1 Hz and 100 MHz.

## What failed

The first version printed pm_deg near -277 degrees although the loop was stable, with its crossover at 1.5 MHz.

## Cause

The DC-only paths resonate with the small capacitance of the inverting input near 10 Hz. The phase turns by almost 180 degrees between two points of the sweep, so cph() unwrapped it to the wrong branch and carried an extra -360 degrees up to the crossover.

## Fix

The bench takes the principal phase with ph(), reads it at the last falling 0 dB crossing, and maps a margin above 180 degrees back by 360 degrees, so an unstable loop still prints a negative margin. The gain at 1 Hz is the ratio vout / (vref - n) and does not depend on the resonance.
