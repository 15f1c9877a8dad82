# Layout: contacts at the corners of the n-well tap ring

The PMOS mirror bank of lf_opamp_core sits in one n-well, tied to vdd by a ring of tap strips with a row of contacts along each strip.

## What failed

The kit's DRC deck reported CntB.a, CntB.a1, CntB.b2 and M1.c1 at the four corners of the ring, although the layout script draws no contact bar.

## Cause

Each side strip ran the full height of the ring and so overlapped the top and bottom strips. Their contacts overlapped in the corners, and the merged squares read as contact bars of the wrong size, with too little first metal at their ends.

## Fix

The side strips now stop where the top and bottom strips begin. The Activ still joins into one ring, and every contact is a single square.
