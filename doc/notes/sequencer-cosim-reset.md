# Sequencer reset in co-simulation

The sequencer resets asynchronously into HOLD on a falling edge of rst_n. In the d_cosim model on Icarus, a deck that holds rst_n low from t = 0 did not reset the RTL until the first rising edge of clk_ref. Until then hold, sr_on, pump_on and ready all sat at 0, so lf_phases started with its switches in the TRACK positions.

## Cause

The bridge hands Icarus an input only when it changes. A level that is low from the operating point onward never changes, so the `negedge rst_n` event that the reset flops wait for never happens. The first clock edge then found rst_n low and took the reset branch.

## Fix

Your deck must give rst_n a real falling edge. The sequencer benches hold rst_n high for 2 ns and then assert it. The outputs of lf_sequencer_ams are 0 during the operating point and those first nanoseconds, so the RTL drives hold low-active (hold_n) and the wrapper inverts it with a kit inverter. All outputs at 0 is then the reset state, HOLD, in the operating point too. The op-amp sits in unity feedback there, which also made the operating point of the wake testbench converge on a mismatch sample at the slow corner where the TRACK positions had failed.
