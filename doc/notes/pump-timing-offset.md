# Charge pump: UP and DN timing offset in lock

In lock a phase detector gives the pump simultaneous UP and DN pulses of about 2 ns. Their net charge sets the static phase offset of the multiplier, and after every wake the loop walks back to it. The pump_offset testbench sends four such pairs, one a reference cycle, into a held output and prints the net charge of the first and the fourth pair over the current, in ns, positive when UP carries more. The own row pump_offset allows 0.2 ns at both currents, at every corner and with out at 0.35 to 0.45 V.

## What failed

Before the inner nodes were parked, the fourth pair read -1.20 to -1.33 ns at every corner and current (DN long), while the first pair read within 0.1 ns at typical and fast and -0.6 to -1.0 ns at slow. The DN memory of the design note "Charge pump: pulses of a train that differ from the first" was the cause.

## Cause once the memory is gone

With every inner node parked, the net charge of a pair is the charge that each side hands to out beyond I t. The sink side has one that the source side lacks. A sink tail must rest on its mid node, which sits at out, because the sink source is off only with no Vds across it (its gate is 40 to 140 mV below out when fast). So each UP pulse takes the tail's charge, C V_out, and the channel charge of the sink fingers from out. A source tail rests on vss, so its charge never passes out. The result is an UP excess of about I times 1.3 to 1.6 ns, nearly constant over corners, currents and levels.

## Attempts

| Attempt | Change | pump_offset | Outcome |
|---|---|---|---|
| 1 | Parked nodes, sink fingers 2.58 by 4 um for matching, source tails on pcas | 2.35 to 3.41 ns (sign-off run) | the larger sink fingers double the channel charge that ends in out |
| 2 | With the sinks of attempt 1, a MIM from the inverted UP decode into each sink tail, 7 fF a finger, to return the excess | 0.93 to 1.60 ns at typical | the capacitor adds its own term in V_out, so the excess grew by 1.7 fC over 0.35 to 0.45 V |
| 3 | Source tails rested on out as well, so that each DN pulse hands the same kind of charge to out | -0.16 to +0.14 ns at typical | met at typical, but the PMOS gate and junction leakage of the tails reached out, 500 to 630 pA at the fast corner against pump_idle_leakage's 500 pA |
| 4 | A one-shot that rests each source tail on out for about 20 ns after a DN pulse and on pcas after that, with the PMOS fingers sized to balance | -0.19 to +0.26 ns at typical with the sinks of attempt 1; -0.61 to +0.63 ns over the corners with 1.82 by 2.83 um sinks | the DN charge follows vdd while the UP charge does not; with 1.29 by 2 um sinks the 25 ns pulses at 16 uA then read +9.6% in pump_charge_down at the fast corner |
| 5 | Small sink fingers (1.29 by 2 um), source tails on vss | 1.25 to 1.59 ns at every corner, current and level (sign-off run of the cells) | kept; the excess is smallest and corner-stable, and every pump row stays met |

## Status

pump_offset stays unmet at 1.25 to 1.59 ns, the size of the offset found in the review of the built design but now with UP long instead of DN, and constant pulse to pulse. The excess is nearly the same time at both currents and every corner, which is what a fixed charge-balancing element would need, but none was found that does not either add a term in V_out or vdd, or bring PMOS leakage into out.

## Later change

The source-switched legs were replaced by steered legs on sources that never switch (see Charge pump: steered legs on sources that never switch). No tail rests at out any more, and pump_offset reads -0.06 to +0.002 ns over the three corners, both currents and out at 0.35 to 0.45 V, so the row is met.
