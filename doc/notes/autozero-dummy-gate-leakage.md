# Auto-zero: gate leakage of the S_az dummy

S_az closes the op-amp into unity feedback during HOLD, and C_az keeps the offset on node n through TRACK. Any charge that reaches n in TRACK shifts the summing node x away from vref, and the next hold entry carries that shift into the held control voltage.

## What failed

The first lf_autozero had a half-size dummy on n, driven by az_b, to take back the channel charge of S_az. The wake bench at fast_1p32V_85C read offset_residual_mv = -1.17 mV after three cycles of TRACK, against -0.13 mV at typical, and the wake step grew to 0.92 mV.

## Cause

The dummy is on for the whole of TRACK, with 0.92 V across its thin gate oxide at 1.32 V. At 85 C on the fast corner its gate current is about 113 pA, read in an operating point of the dummy alone. On C_az that moves x by 38 mV/ms. The off S_az itself leaks under 1 pA there, and the op-amp input 13.5 pA.

## Fix

The dummy on n was removed, and S_az went to the shortest channel of its range (0.6 um by 0.3 um), which keeps 5.5 kOhm at 0.40 V on the slow corner and halves the charge that it leaves on n. With vhold = 0.6 V, C_az of 3 pF and no mismatch, the step then read 0.42, 0.47 and 0.48 mV at the typical, slow and fast corners, and the residual 0.20, 0.13 and 0.23 mV. C_az later went to 2 pF to make room for more capacitance at x, and the same runs then gave steps of 0.56, 0.58 and 0.67 mV. The dummy on x stays, because the loop integrates leakage at x onto the control voltage, where the multiplier corrects it in TRACK.

The remaining 13.5 pA at n, from the gate of the input pair, still moves x by 6.8 mV/ms on 2 pF at the fast corner. The longest time in TRACK between two auto-zero phases is therefore limited, and that limit is an open item.

## Later change

The dummy on x was removed as well, because its gate leaked 113 pA into x at 85 C on the fast corner, and the loop integrates that onto vctrl once the pump is enabled (see Auto-zero: gate leakage of the S_x dummy).
