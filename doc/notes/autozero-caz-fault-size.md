# Auto-zero: the planted C_az slip no longer failed its row

The planted fault lf_autozero_caz_size draws C_az too small, and signoff/azlf.toml expects function_typical, the wake step at 0.6 V on the typical corner, to fail with it.

## What failed

With C_az at 24 pF, the same decimal slip as before (12.65 um square instead of 126.5 um, 0.24 pF) left the wake step at 1.53 mV, inside the 2 mV of the row (signoff sim of the wake testbench on a patched copy, typical, 0.6 V held). A slip to 1.265 um (2.4 fF) gave -0.89 mV.

## Cause

A small C_az shows first as the residual offset, x - vref in TRACK after auto-zero, which read 5.2 mV at 0.24 pF and 532 mV at 2.4 fF against 0.04 mV without the slip. The wake step takes that residual only through the difference of the two auto-zeros' shares, so it needs about 7 mV of residual to pass 2 mV. The old slip left 0.08 pF, a third of what the same slip leaves now. At 2.4 fF the loop barely reaches n through C_az, and the two auto-zeros err alike.

## Fix

The patch draws C_az 8 um square (about 0.1 pF). The residual is then 12.8 mV and the wake step 3.64 mV, so function_typical fails.
