# Minimum HOLD after reset

HOLD must last at least two reference cycles, counted by a 2-bit Gray counter that steps 00, 01, 11 and saturates. A random check of sleep and reset against the RTL found HOLD runs of only one full cycle after reset.

## Cause

Reset loaded the counter with 00, the same value that a normal entry from PUMP_OFF loads on a clock edge. After reset, though, the first edge comes at any time after rst_n is released, so the first counted cycle can be arbitrarily short.

## Fix

Reset now loads 10, the fourth Gray value, which steps to 00 on the first edge. HOLD after reset therefore spans at least two full cycles after the first edge, just as after a normal entry. The counter still changes one bit at a time.
