# Benches: a wake run voided by the Icarus co-simulation

## Failure

In a whole sign-off run on 8 cores, the nominal wake run at slow_1p08V_m40C with 0.6 V held printed every figure and still gave no value, so the locked row function and the own row enable_step errored. Its log held "XSPICE time is behind vtime" and "time reversal (3.8501451e-05->3.850144385e-05) in Icarus Shim VPI" at a rising clock edge in HOLD. The same deck, run again alone with `signoff sim`, ran clean and gave the same figures (step 0.0762 mV).

## Cause

d_cosim cannot roll the co-simulation back. Here the Icarus side had been advanced to 7.5 ps past a time step that ngspice then rejected and retried, and ngspice reports that as an error, which voids the run. The same deck ran clean when repeated, so the outcome did not follow from the deck alone. The Icarus shim runs the compiled RTL beside ngspice and hands the time over between the two, and the rejected step came right after one such hand-over. No earlier run had shown the error, so any co-simulated deck could void a CI run at random.

## Fix

The sequencer now runs on Verilator. `make rtl` wraps lf_sequencer in lf_sequencer_vl, whose ports are one input and one output vector as d_cosim needs, and compiles both with `ngspice vlnggen` into build/rtl/lf_sequencer_vl.so. ngspice steps a Verilator model itself, so a deck gives the same result every time. In a whole sign-off run on the Verilator model one wake run (slow corner, rsel = 1, 0.4 V held) still printed "XSPICE time is behind vtime" once, at the same clock edge in HOLD, with the model 7.5 ps ahead. It prints no error, so the run counts, and run again alone it printed the same message at the same time to 16 digits. No output of the sequencer changes at that edge, so the figures do not depend on it. The step of the wake run at typical, 0.6 V, is the same to 0.1 uV on both simulators (0.0849 mV). The sequencer testbench and the reset test still run on Icarus, where the RTL is checked on its own.

The model bench copies the library into each run folder under a lower-case name, as it did the Icarus image, because ngspice reads its deck in lower case.
