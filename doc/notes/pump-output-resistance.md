# Charge pump: output resistance at the low end of compliance

The UP side of lf_pump is a cascoded NMOS sink that must keep more than 2 MOhm at 16 uA over the output compliance of 0.30 to 0.50 V. The sink cascodes get their gate from ncas, which lf_bias makes as a cascode replica stacked on a drop across rppd. That drop sets the source of every sink cascode.

## What failed

With a 0.2 V drop and cascodes of L = 2 um, the sink gave 4 MOhm at 0.40 V but only 0.9 MOhm at 0.30 V, because the cascode then had only about 0.10 V across it and sat at the edge of saturation. The current still moved by less than 0.3%, so the mismatch rows did not show it.

## Fix

The drop under ncas was lowered to 0.15 V (xrncas, 150 kOhm at 1 uA) and the sink cascodes were lengthened to L = 3 um at gm/ID 20. The sink now keeps 2.1 MOhm at 0.30 V, 3.5 MOhm at 0.40 V and 4.0 MOhm at 0.50 V at the typical corner. The cost is headroom for the sink sources at the slow corner, where they keep about 20 mV above their saturation voltage with 0.35 V at out. Because the reference source sees the same Vds, this does not disturb the up/down match.

You can repeat the check with a plain DC sweep of the held output from 0.2 to 0.7 V with up high and isel high, reading 1 / (dI/dV).

## Later change

The steered pump (see Charge pump: steered legs on sources that never switch) has NMOS cascodes of 4.38 by 1 um at gm/ID 22 over sources with 0.25 V of Vds. The pump testbench prints rout_up_mohm and rout_dn_mohm from out 5 mV either side, and the own rows pump_rout_up and pump_rout_down judge 2 MOhm at 16 uA with out at 0.40 V. At the fast corner the UP side reads 1.5, 2.9 and 3.5 MOhm at 0.35, 0.40 and 0.45 V.
