# Switch phases: the S_b gate and the pump enable

## Failures

The first cut of the S_b logic in lf_phases gated pump_en with a delayed copy of the S_b gate that passed through three inverters instead of two, so pump_en was high through WAKE and fell 26 ns into TRACK (phases testbench, every corner). The same slip came back in the delay on pump_b that was added for the reset case below: S_b then never closed, and the measure of its opening found nothing.

A reset in TRACK moves hold, sr_on and pump_on together. The NAND of the S_r gate and pump_b then closed S_b for 0.27 ns while S_r was still opening (review case D2, fast corner).

## Cause

Each delay is a slow inverter and a sharp one, so it does not invert, and a third inverter behind it does. In the reset case, pump_b rises a gate delay before the S_r gate falls.

## Fix

pump_en takes the S_b gate after the two-inverter delay, and S_b closes only when the S_r gate, pump_b and pump_b delayed by about 20 ns are all high, so it opens at once when pump_on rises. The phases testbench now checks that S_b closes in WAKE and opens ahead of pump_en at TRACK entry (gap_track_bp_ns), and drives a reset in TRACK, where the own row phases_reset_bypass holds the S_b gate under 0.2 V. It reads 0.1 mV at every corner.
