# Wake testbench stopped after the read at the slow corner

## Failure

The nominal wake run at slow_1p08V_m40C with 0.4 V held stopped at 94.77 us with "Timestep too small ... trouble with node vref". It had never run before, because the wake rows run that corner and level with mismatch samples only, which all passed. The model bench runs every level without mismatch, and met it at once. The time is 20 ns after TRACK begins, when lf_phases enables the pump, and 30 ns after the read. ngspice voids a run on any error, so the figures that it had already printed counted for nothing.

## Cause

The time step collapses while the pump starts, at a node fed from an ideal source through 200 Ohm with 10 fF of wire. The same deck with the previous sequencer RTL failed in the same place, so the change of ready was not the cause. maxord=2 and trtol=1 did not help. Trapezoidal integration ran through, and so did 1 pF on vref, but only with the capacitor last in the deck: placed beside the reference source, it failed again. The failure depends on the order of the equations, so it is numerical. The step read before it was 0.0194 mV with gear and 0.0195 mV with trapezoidal integration.

## Fix

The wake testbench ends 10 ns after TRACK begins, before the pump is enabled, because nothing after the read is judged. The pump's start in TRACK is exercised by the increment testbench at every corner.
