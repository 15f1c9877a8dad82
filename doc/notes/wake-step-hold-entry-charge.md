# Wake step from the charge S_t leaves on t

## Failure

The first cut read a wake step of -0.27, 0.56 and 1.56 mV at 0.4, 0.6 and 0.8 V held (typical, no mismatch), and ten mismatch samples added only about 0.02 mV at 3 sigma. The step was systematic. When S_t opens at hold entry, t floats on C_p and the 0.5 pF load, and half of S_t's channel charge lands there. At 0.8 V the PMOS of the transmission gate dominates and t rose 3.8 mV against x. C_p keeps that charge through HOLD, so the loop returns t to the same place at wake, and the wake transient added 0.6 mV more. S_r closed half a cycle into WAKE, and R_z C_p (2.4 us) removed only about three quarters of the 4.4 mV difference between t and t' by the read.

## Attempts

Each attempt was one wake run at typical without mismatch, 0.4 and 0.8 V held, with the cells changed in a copy of the run folder.

| Attempt | Step at 0.4 V | Step at 0.8 V | Outcome |
|---|---|---|---|
| First cut | -0.27 mV | 1.56 mV | reference |
| Half-size dummies on the t side of S_t | not run | not run | rejected: the dummies are on through HOLD, and at 85 C on the fast corner their gate current into t is 72 pA at 0.8 V and 660 pA at 0.4 V, which moves t by up to 13 mV in 50 us |
| S_t at L = 0.5 um and half the width | 0.16 mV | 0.78 mV | the charge on t at hold entry fell from 3.8 to 1.35 mV; the wake transient still adds 0.64 mV |
| The same, S_r closing 0.7 us after wake (RC delay in the test copy) | 0.07 mV | 0.44 mV | better, but the remaining difference still relaxes through R_z C_p |
| The same, S_r closing with S_t at wake | 0.21 mV | 1.20 mV | worse: the output slews through R_z and disturbs C_I |
| S_t at L = 0.5 um, S_r smaller, bypass S_b across R_z closed in the second half of WAKE | 0.06 mV | 0.23 mV | kept, but the loop margin with S_b closed fell to 52 degrees at the fast corner |
| The same, with 150 kOhm of rppd in series with S_b | 0.00 mV | 0.18 mV | kept: margin 65 degrees or more with S_b closed |

## Fix

S_t is 1/0.5 um (NMOS) and 2/0.5 um (PMOS), 16.7 kOhm worst at the slow corner. S_r has the same size, 34 kOhm worst. S_b with its 150 kOhm resistor shorts R_z while S_r is closed and the pump is off, which is PUMP_OFF and the second half of WAKE. t and C_I then share the charge left on C_p within about 0.4 us, and the step at the read is what that sharing leaves, C_p / (C_p + C_I) of the difference. lf_phases opens S_b with S_r at hold entry, and holds pump_en low until S_b is open at TRACK entry.

The wake step over the three corners and levels without mismatch is now 0.00 to 0.24 mV (signoff sim of the wake bench on the schematic), against 2 mV.
