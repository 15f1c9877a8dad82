# Layout: pSD notch between the two PMOS rows

The two rows of the PMOS mirror bank face each other across one poly bar that carries iop to every gate.

## What failed

DRC reported pSD.b (space or notch under 0.31 um) along the middle of the bank.

## Cause

Each row's PCell draws pSD 0.30 um beyond its Activ. With the rows 0.86 um apart for the shared gate bar, 0.26 um of the gap had no pSD.

## Fix

A pSD rectangle fills the gap between the rows over their full width, so both rows and the gate bar lie in one pSD region. The gap keeps its 0.86 um, which the gate bar's contacts need for their 0.14 um from Activ.
