# Increment: the summing node left the pump's compliance at 16 uA

## Failure

With the pump's inner nodes parked, the increment testbench at fast_1p32V_85C with isel = 1 voided both increments (1000%), because x left 0.30 to 0.50 V: it fell to 0.298 V during the UP pulses and rose to 0.501 V during the DN pulses.

## Cause

A 25 ns pulse of 16 uA puts 0.4 pC on x faster than the op-amp can follow, so x moves by about 0.4 pC over the capacitance at x, and only the 3 pF summing-node capacitor and C_p hold it. The parked pump delivers its charge at once, without the slow start that the floating mid nodes used to give each pulse, so the swing grew by a few millivolts and crossed the limit at the fast corner.

## Fix

The summing-node capacitor is 3.5 pF instead of 3 pF, which leaves the filter network at 35.5 pF of its 40 pF. The same run then keeps x within 0.308 to 0.491 V, and the increments read 1.0 and 3.2%.
