# Benches: one Icarus co-simulation a run

The sequencer runs in ngspice as a d_cosim instance on Icarus.

## What failed

The first increment bench held two copies of lf_top, one for UP and one for DN, and measured the feedback capacitance of a third filter copy with an AC analysis before the transient. ngspice printed "This VVP simulation has already run and can not be reused" and crashed.

## Cause

A compiled Icarus simulation can be started once in one ngspice process. A second d_cosim instance, or a second analysis that evaluates the first instance again, finds it used.

## Fix

lf_top was split into lf_core, the filter without its sequencer, and lf_top, which adds lf_sequencer_ams. The increment bench runs one sequencer and two copies of lf_core. The feedback capacitance now comes from the same transient: a 0.1 V step between x and t of the filter copy, whose charge is integrated and completed with the exponential tail of the C_I branch. It reads 32.3 pF at typical, against 32 pF drawn plus the fringe of the MIM plates.
