# Op-amp: slew rate into a larger C_c

The op-amp's budget is 2 V/us or more, checked as in Op-amp: slew rate with a 0.4 V step in unity feedback into 3 pF. That step is a testbench outside the sign-off, run on the schematic core.

## What failed

With C_c at 11 pF, a 24 uA tail and the second stage at 24 uA, the step rose at 1.6 V/us at typical and 1.4 V/us at the fast corner (schematic core). It fell at 2.2 and 2.0 V/us.

## Cause

On a rising output the second stage must carry the current of C_c as well as the load, and xm6 does not turn off at once. In a trial with C_c at 8.5 pF and 36 uA in the second stage, at the fast corner, xm6 still sank 8.5 uA of the 34 uA that xm7 gave while d2 sat near 0.22 V, and C_c took 19 uA. The rise is bounded by the tail over C_c and by the current of xm7, less that of xm6, over C_c and the load.

## Fix

The second stage went to 32 uA and C_c to 7.8 pF, the largest at which the step rises at 2 V/us at the fast corner. It now rises at 2.23 V/us at typical and 2.07 V/us at the fast corner, and falls at 3.9 and 3.5 V/us.
