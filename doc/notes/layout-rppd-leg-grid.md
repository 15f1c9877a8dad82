# Layout: filter legs off the drawing grid

The 200 kOhm filter between iop and ib is drawn as ten straight rppd legs below the six legs of the cascode bias resistor, joined end to end on first metal.

## What failed

The kit's DRC deck reported off-grid shapes on nine layers (GatPoly, Cont, Metal1, pSD, SalBlock, EXTBlock, PolyRes and the pin layer), all on the filter legs.

## Cause

Each leg was 38.462 um long, a tenth of the 384.62 um that 200 kOhm needs. The rppd PCell draws its heads at that length, which is not a multiple of the 5 nm grid.

## Fix

The legs are 38.46 um long, 384.6 um in all (199.99 kOhm), and sizing/opamp.py rounds the leg to the grid before it prints the filter's length. Give every PCell length on the 5 nm grid.
