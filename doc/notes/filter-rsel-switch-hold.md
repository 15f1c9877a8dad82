# Filter: the rsel switch in HOLD

With rsel high, a transmission gate (xrsn and xrsp, 1 um and 2 um wide, L = 1 um) shorts the second half of R_z. Its gate is rsel AND sr, from a NAND and an inverter inside lf_filter, so it opens with S_r at hold entry and closes with S_r half a cycle into WAKE.

## Failure

The gate was first driven by rsel alone. With rsel = 1 the held control voltage then drooped by 1.24 mV over 50 us at 85 C on the fast corner with 0.4 V held, against 0.5 mV, and the wake step read 1.14 mV. No row ran the wake testbench with rsel = 1 before hold_droop_rsel1 and wake_step_rsel1.

## Cause

In HOLD both ends of the switch, rmid and t', lie on the held island. Closed through HOLD, the NMOS had its gate at vdd, 0.9 V above the island at 0.4 V held, and its gate current flowed into the island. At 0.8 V held the PMOS, with its gate at vss, takes over and the droop changes sign.

## Fix

The switch is open whenever S_r is open. Its droop is then that of rsel = 0 at every corner and level.

| Corner | Held | Droop before | Droop after | Step before | Step after |
|---|---|---|---|---|---|
| fast_1p32V_85C | 0.4 V | 1.24 mV | 0.10 mV | 1.14 mV | -0.12 mV |
| fast_1p32V_85C | 0.8 V | -0.11 mV | 0.04 mV | 0.09 mV | 0.50 mV |
| typ_1p20V_25C | 0.4 V | 0.089 mV | 0.004 mV | 0.084 mV | -0.115 mV |
| typ_1p20V_25C | 0.8 V | -0.049 mV | 0.000 mV | 0.137 mV | 0.428 mV |

Nominal runs of the wake testbench with rsel = 1, extracted core, the other cells from their schematics, with the pump whose gate lines are always live.

Note that the wake step with rsel = 1 moved. The switch now opens just after S_r, on an island that is already isolated, and leaves its channel charge there. t' starts HOLD 0.13 to 0.22 mV lower at 0.4 V and 0.26 to 0.28 mV higher at 0.8 V than with rsel = 0, about 4 to 8 fC on 30 pF. When the switch closes at wake, S_r is already closed, and the shift stays in the step. The worst step with rsel = 1 is 0.50 mV (fast corner, 0.8 V held), within the 2 mV of wake_step_rsel1. A shorter channel would leave less charge, but it would also move R_z with rsel = 1, on which the loop margins rest.
