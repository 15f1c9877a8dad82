# Charge pump: the first pulse after enable

## Failure

A 100 ns UP pulse that starts with pump_en moved vctrl by 0.59 mV instead of about 33 mV (wake testbench with a pulse added at TRACK entry, slow corner, 0.6 V held). With the output held, the pump delivered 2% of the pulse's charge in the first 100 ns and reached 4 uA only after about 0.5 us.

## Cause

While pump_en is low, every current-source gate line is clamped to its rail, and its decoupling capacitor with it. When pump_en rises, those capacitors share charge with the reference lines ipn and ipp, which dip and then recover at the 2 uA of the reference.

## Status

A split enable was built: a second input released the clamps from the S_r gate line, half a cycle into WAKE, and pump_en gated only the switch decode. It was tried together with the larger matched sources of the design note "Charge pump: up/down mismatch over mismatch samples", and it was left out with them, because those sources moved the increment rows out of their limits. The cells keep the single enable.

The filter still works in a multiplier that meets the README's requirement that ready low holds the phase detector in reset. ready rises after the clock edge that starts TRACK, so the first comparison comes one reference cycle later, when the pump has long settled. No run checks that yet, so the case stays on the pending list.
