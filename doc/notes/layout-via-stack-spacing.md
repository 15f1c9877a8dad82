# Layout: Via2 spacing between stacks of one net

The second stage of lf_opamp_core takes e and vb up to vertical third-metal lines through short via stacks.

## What failed

DRC reported V2.b (Via2 space under 0.22 um) in two places: where xm6's drain stub met the e line, and where the vb track met the gate bar of the lowest xm6c row.

## Cause

In both places two stacks of the same net were placed 0.28 to 0.29 um apart on the same third-metal line. Their 0.19 um vias then stood 0.09 um apart. The rule holds between vias of one net too.

## Fix

The stub and the track now sit at exactly the height of the track or bar that they join, so each pair of stacks is one stack.
