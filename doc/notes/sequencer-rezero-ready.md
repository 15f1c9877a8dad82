# Sequencer: ready through a re-zero pass

In a re-zero pass ready must stay high while the pump enable is low, and it must still rise only on a rising edge of clk_ref. The variants below were run against the sequencer testbench, and each one fails it.

| Variant | Failures | What went wrong |
|---|---|---|
| ready is the pump enable register, as before the mode | 1,014 | ready fell in every pass, so the divider would restart on an arbitrary oscillator edge |
| ready from a pass flag: high in TRACK or while a re-zero pass runs, cleared by sleep | 324 | after a sleep pulse too short for the synchroniser, or a sleep released while the clock was stopped, kill cleared and ready rose in HOLD of the pass with the pump off |
| TRACK counter that wraps at 16 instead of saturating | 1,219 | a rezero raised after a long TRACK waited for the count to come round, up to 16 more cycles |

## Cause

ready and the pump enable have different rules in a pass, so they need two registers. A register that is set whenever a pass runs lets ready rise in the middle of a pass once kill has cleared. The phase detector would then leave reset on a clock edge but with the pump off, and the promise that it leaves reset exactly when the pump is enabled would no longer hold.

## Fix

ready keeps its level outside TRACK and can rise only on an edge that enters or stays in TRACK, together with the pump enable. Raw sleep clears both at once, so ready is always low when a sleep pass leaves TRACK, and a ready cut by sleep during a re-zero pass stays low until the pump returns. ready therefore never falls on a clock edge, and a sleep during a pass ends in the normal sleep HOLD with ready low. The TRACK counter saturates, so a late rezero starts a pass on the third rising edge. The present RTL counts 0 failures and 0 unknown output bits over 13,836 reference cycles, and with rezero tied low it matched the previous RTL output for output in a lockstep run of random sleep, reset and clock stops.
