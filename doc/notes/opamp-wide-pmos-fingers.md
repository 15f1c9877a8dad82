# Op-amp: wide PMOS fingers

The bias mirror of lf_opamp_core copies the 2 uA at iop into the tail, the second-stage load and the cascode bias.

## What failed

The first netlist drew each mirror member as one finger (22.8 um for the tail, 78 um for the second-stage load). The op-amp drew 7 uA instead of 35 uA, and the load carried 78 nA where 24 uA was intended.

## Cause

The kit's sg13_lv_pmos model leaves its range on a single finger wider than about 15 um. At the same gate voltage the current per micron falls by half at 20 um and by a factor of 40 at 78 um. The NMOS model has no such cliff, but its current per micron rises by about 60% from 1 um to 10 um, so the gm/ID tables (swept at W = 1 um) give a slightly high Vgs for wide NMOS fingers.

## Fix

Every mirror member is now a whole number of 1 uA units with m, and no finger is wider than 6.43 um. sizing/opamp.py makes the split, so the printed sizes and the netlist agree. If you add a wide device, check its current in an operating point before you trust the table.
