# Sequencer: ready rose while sleep held the pump off

## Failure

The first run of the sequencer testbench counted 157 failures, all of one kind. ready rose at the start of TRACK while pump_en stayed low, because sleep was high at that rising edge. The testbench met this case when sleep was asserted in either cycle of the minimum HOLD or in WAKE, when a short sleep pulse spanned the edge that ends WAKE, and when the clock stopped in HOLD or WAKE and sleep rose meanwhile. In every other respect the outputs and the phase followed the phase model, and no output bit was unknown.

## Cause

Raw sleep gated pump_en, so that the pump stops without a clock edge, but ready came from a register of its own and did not see sleep. The phase register sees sleep only through the two-flop synchroniser, so a hold request that arrives in the last two cycles of HOLD or in WAKE cannot stop WAKE or the TRACK after it. ready then released the phase detector while the pump was off. Had sleep fallen again before PUMP_OFF, pump_en would have risen in mid-cycle, onto a phase detector that had run since TRACK began.

## Fix

ready is now pump_en itself: the TRACK register gated by raw sleep. The phase detector leaves reset exactly when the pump is enabled and returns to it with sleep, without a clock edge. Registering raw sleep into the output flops instead was rejected, because an asynchronous input would then reach two output registers without a synchroniser.

ready therefore shares pump_en's exception from the one-cycle minimum: it follows sleep pulses shorter than a cycle. The testbench's phase model and its edge rule say so. After the fix the testbench counts 0 failures and 0 unknown output bits over 5,245 reference cycles.
