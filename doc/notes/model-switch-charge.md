# Model: switch charge from block decks

The model takes the charge that the switches leave on the summing node x from block decks with the switch network alone, in which an ideal element holds x at vref. Three versions of that deck failed before the present one.

## Leakage counted twice

The first deck held x with a voltage source and integrated its current from S_x opening until the islands had relaxed, 32 us later. At the fast corner, 85 C, the source also took 112 pA of steady leakage into x over those 32 us, 3.6 fC or 0.11 mV on the wake step, which the model's pump leakage term already counts over WAKE. The model read 0.11 to 0.19 mV below the transistors at the fast corner. The deck now reads the steady leakage at the end of the run and takes it out.

## Integral of returning charge

When S_t closed at wake with the op-amp's output at vref and t at 0.8 V, about 0.8 pC flowed into x and back. The measure's trapezoids over the source current do not match the solver's integration of that current, and the net result moved from 1.0 to 6.7 fC with the speed of the output's ramp (typical corner, 0.8 V held). An ideal integrator with 10 pF of feedback now holds x, and the deck reads the charge from its output voltage, a state that the solver keeps. The result no longer depends on the ramp (3.76 and 3.77 fC).

## Hold entry without the op-amp

With the op-amp's output as a source behind 4 kOhm, the deck put t 1.0 mV above its level in HOLD, while the whole circuit puts it 0.70 mV above (typical corner, 0.8 V held). At hold entry the loop is still closed when S_r and S_b open, and the op-amp's output impedance sets how the switch charges split. The model then read 0.10 mV low at 0.8 V and 0.04 mV low at 0.6 V, at every corner. A second deck, model/decks/entry.sp, now runs the hold entry with the real op-amp and the loop closed through C_p, and gives t and the C_I island in HOLD. The model is then within 0.03 mV of the transistors at typical and fast, and within 0.05 mV at the slow corner.

## Leakage that the drift deck hid

With C_az drawn a hundred times too small (the planted fault), the drift deck found under 0.1 pF from x to n and printed no figure, so the model had no drift rate. The deck now prints the leakage into n whenever the operating point holds, and voids only the rate, and the model divides that leakage by C_az from its own capacitance deck.

## Co-simulation path in lower case

In a clone under a temporary folder with capitals in its name, the model bench's wake runs found no sequencer ("Unable to open input file") and the run voided model_agreement. ngspice reads the netlist in lower case, including the path in d_cosim's sim_args, and the project's own folder has none. The bench now copies the compiled sequencer into each run folder under a lower-case name, as signoff does for its own decks.
