# Sequencer reset in co-simulation

The sequencer resets asynchronously into HOLD on a falling edge of rst_n. In the d_cosim model on Icarus, a deck that holds rst_n low from t = 0 did not reset the RTL until the first rising edge of clk_ref. Until then hold, sr_on, pump_on and ready all sat at 0, so lf_phases started with its switches in the TRACK positions.

## Cause

The bridge hands Icarus an input only when it changes. A level that is low from the operating point onward never changes, so the `negedge rst_n` event that the reset flops wait for never happens. The first clock edge then found rst_n low and took the reset branch.

## Fix

Your deck must give rst_n a real falling edge. The sequencer benches hold rst_n high for 2 ns and then assert it, so hold rises about 2 ns into the run. Note that the outputs of lf_sequencer_ams are still 0 during the operating point and those first nanoseconds. A bench that starts in HOLD with its nodes preset by .ic will therefore see one hold-entry sequence from lf_phases within the first 100 ns.
