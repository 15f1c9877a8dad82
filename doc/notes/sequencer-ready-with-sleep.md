# Sequencer: ready rose while sleep held the pump off

## Failure

The first run of the sequencer testbench counted 157 failures, all of one kind. ready rose at the start of TRACK while pump_en stayed low, because sleep was high at that rising edge. The testbench met this case when sleep was asserted in either cycle of the minimum HOLD or in WAKE, when a short sleep pulse spanned the edge that ends WAKE, and when the clock stopped in HOLD or WAKE and sleep rose meanwhile. In every other respect the outputs and the phase followed the phase model, and no output bit was unknown.

## Cause

Raw sleep gated pump_en, so that the pump stops without a clock edge, but ready came from a register of its own and did not see sleep. The phase register sees sleep only through the two-flop synchroniser, so a hold request that arrives in the last two cycles of HOLD or in WAKE cannot stop WAKE or the TRACK after it. ready then released the phase detector while the pump was off. Had sleep fallen again before PUMP_OFF, pump_en would have risen in mid-cycle, onto a phase detector that had run since TRACK began.

## Fix

ready is now pump_en itself: the TRACK register gated by raw sleep. The phase detector leaves reset exactly when the pump is enabled and returns to it with sleep, without a clock edge. Registering raw sleep into the output flops instead was rejected, because an asynchronous input would then reach two output registers without a synchroniser.

## Second failure

A reading of that fix against the plan found that raw sleep now raised ready as well as cutting it. A sleep pulse inside a TRACK cycle, too short for the synchroniser, dropped ready and raised it again between reference edges, so the phase detector and divider left reset out of step with clk_ref. With sleep high from 2 to 3 us after a reference edge, the detector's first comparison gave an UP pulse of 3.0 us, 12 pC or about 0.37 V on 32 pF. A sleep pulse that ended 300 ns before an edge left ready high for 300 ns, shorter than the pump's start.

## Fix of the second failure

Raw sleep now clears the TRACK register and sets a kill register asynchronously, as a reset synchroniser does. kill clears on the first rising edge of clk_ref with sleep low, and the TRACK register can rise on the next. ready and pump_en are that one register, so they fall at once with sleep and rise only on a rising clock edge, at least a cycle after sleep falls. A first version gated the TRACK register with kill through an AND gate, but both registers can switch at the same edge, when sleep has just fallen and the phase leaves TRACK, and the gate could then glitch high. One register cannot.

The testbench's model has the kill pair, and its edge rule now exempts only a fall of ready or pump_en with sleep. Every rise must come on a rising clock edge and at least a cycle after the previous edge. Both earlier versions of the RTL fail it (2,484 and 3,769 failures), and the present one counts 0 failures and 0 unknown output bits over 5,245 reference cycles.
