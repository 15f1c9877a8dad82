# Benches: operating point of the whole filter

The wake, increment and current testbenches start from an operating point of lf_core with the sequencer, and preset the held nodes by .ic.

## What failed

With the sequencer outputs at 0 in the operating point, lf_phases set the switches to their TRACK positions, with the op-amp closed only through C_p and C_az, which have no DC path. The operating point then rested on the .ic values of x, n and vout alone. It failed with "timestep too small" on one mismatch sample of the wake testbench at the slow corner. After the sequencer was changed to start in HOLD, the increment testbench, which holds two filter copies and a third lf_filter for its capacitance, still failed at the typical corner. Every node went to NaN, under dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point alike.

Separately, the increment testbench read isel and rsel with `let selected = v(isel_pin)[0] > vth`. In an ngspice `let`, `>` redirects the output to a file named vth, so `selected` held the pin voltage instead of 1. At isel = 1 the expected charge was then about 13% too high.

## Cause

In TRACK the summing node and the op-amp input are fixed only by .ic, so the solver starts far from any consistent state. In HOLD the op-amp sits in unity feedback and S_x holds x at vref. The increment testbench still left vout and n to the solver, and with three filter copies the Newton iteration diverged. A supply ramp from 0 V converged, but it disturbed the preset held nodes by several hundred millivolts at the slow corner, because the switch gates were undefined during the ramp.

## Fix

The sequencer drives hold low-active, so all its outputs at 0 mean HOLD (see the note on reset in co-simulation). Each testbench presets x, n and vout to vref along with the held nodes, which is the HOLD state itself. The capacitance copy of lf_filter runs from the bench supply. With these changes the increment testbench converges at all three corners, and all 95 wake runs of a sign-off converge. The comparisons use `gt`.

## Later failures

At the fs crossing (1.20 V, 25 C), the increment testbench again found no operating point, with every node at NaN. Giving every node 1 TOhm to ground (`.option rshunt=1e12`) mended fs but broke the slow corner, and 1e13 and 1e14, more gmin steps and a larger gmin did not mend fs. The testbench now uses the KLU solver (`.option klu`), which converges at the three sign-off corners and at all five crossings. KLU is kept out of the noise testbench, where it breaks .noise.

When S_b was added, the WAKE copy of the loop testbench lost its operating point at the slow corner with rsel = 0: t' and the C_I plate have no DC path with S_r open, and vout settled at 1.05 V instead of vctrl. A 1 TH path from t' to t now places t' for the operating point only, as the other DC paths of that testbench do.

After the bypass S_b split the held island into four nodes, t' settled against C_I for about 3 us after hold entry at the slow corner, and the droop read from 1 us after hold entry came out at 0.23 mV, all of it settling. The wake testbench now reads the droop from 3 us after hold entry and scales it to 50 us.
