# Layout: opens and a shorted bias resistor at the first LVS run

The first complete layout of lf_opamp_core was compared with cells/lf_opamp_core.spice by the sign-off LVS.

## What failed

LVS found 7 rppd in the layout against 2 in the schematic, 22 nets against 15, and d1 and d2 of the cascodes with no connection to the input pair.

## Cause

The six legs of xrbias are joined end to end by first-metal links that alternate between the left and right ends. The script chose the end with `leg % 2 == 0 and 0 or 1`, which gives 1 for every leg because 0 is false in Python. Every link went to the right end, which shorted vb to nb and left all six legs hanging from that net with their left ends open.

The input pair's d1 and d2 tracks on second metal ended at the pair's outer strips, short of the third-metal lines at x = -3.4 and 3.4 um that carry d1 and d2 down to the cascodes. The via stacks on those lines landed beside the tracks.

## Fix

The link end is now `leg % 2`. Both tracks run out to their third-metal lines, and the d2 track continues to x = -7.0 um for xm6 and R_z. LVS then matched 16 devices and all six ports. If you move a riser, move the end of its track with it, because DRC does not see an open.
