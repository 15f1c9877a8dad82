# Unknown-output check in Icarus

The sequencer smoke test must fail on any unknown output after reset. The first version flagged known outputs as unknown.

## Cause

Icarus Verilog 13.0 on this machine can return 1 from `$isunknown` on a concatenation of single-bit signals that are all 0 or 1, in an `if`, a `$display` or a task argument alike. `$countones` on an expression misbehaves too: on the XOR of two 2-bit vectors it returned 10. Both functions give the right answer on a declared vector.

## Fix

The smoke test reduces the outputs with XOR and compares the result against `1'bx` with `!==`, which is x exactly when some bit is x or z. You should use the same form in the full sequencer testbench, or copy the outputs into a declared vector before you call `$isunknown`.
