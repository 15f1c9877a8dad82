# Layout: the last d2 strip of the wider pair left open

The input pair runs dummy, four groups of A, B, B, A, and dummy. Its d2 strips (3, 7, 11 and 15) carry vias to a second-metal track that continues left to xm6 and R_z.

## What failed

LVS found 7 PMOS in the layout against 6 in the schematic, an extra net with one PMOS source or drain at the pair's right end, and a port inp with one extra gate. DRC reported one Metal2 pad under the minimum area (M2.d) on strip 15.

## Cause

The d2 track was drawn from the riser of xm6 at its left to the d2 riser at x = 4.4 um, as in the old pair, whose single d2 strip lay between them. Strip 15 of the wider pair lies at x = 5.28 um, beyond the end of the track, so its via landed on nothing, and the two B fingers beside it formed a device of their own.

## Fix

The d2 track now runs to the last d2 strip. As in Layout: opens and a shorted bias resistor at the first LVS run, end every track at the strip or riser farthest out.
