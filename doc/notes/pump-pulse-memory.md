# Charge pump: pulses of a train that differ from the first

## Failure

In the pump_charge testbench, now a train of four UP and then four DN pulses one reference cycle apart, the fourth DN pulse carried 6.9% more charge than the first at typical with isel = 1 and 1.9% more with isel = 0. The UP pulses agreed within 0.1%. In the pump_offset testbench the same memory turned two simultaneous 2 ns pulses from balanced (within 0.1 ns for the first pair) into 1.2 to 1.3 ns of extra DN charge for the fourth pair at every corner and current, which is the timing offset that a phase detector sees in lock.

## Cause

Between DN pulses the node between each PMOS source and its cascode floated. After a pulse the cascode drained it into out in weak inversion, so its level at the next pulse depended on how long ago the last one was (see Increment: why the DN figure reads high with isel = 1). The compensation capacitors could only place the error between the first and the later pulses.

## Fix

Every inner node of a leg now sits at a defined level between pulses, driven by the switch's own decode:

| Node | Level between pulses | Why |
|---|---|---|
| mid node of every leg | out, through a park switch | the charge that a pulse takes from the node returns to out when it ends, so nothing is lost |
| sink tail | its mid node, through a rest switch | the sink source is off only with no Vds across it, because its gate sits close to out |
| source tail | vss, through a rest switch | the source is then far off, and the PMOS junctions of the tail face no node on out |
| foot between the switch halves | the far rail | the half next to the tail is reverse-biased and leaks nothing into it |

Typical corner, out at 0.35 to 0.45 V, fourth pulse minus first pulse (before: pump_charge testbench on the former cells; after: the sign-off run of the Results, where every corner stays within 0.02%):

| Current | UP before | UP after | DN before | DN after |
|---|---|---|---|---|
| 4 uA | 0.03% | under 0.01% | 1.9% | under 0.02% |
| 16 uA | 0.1% | under 0.01% | 6.9% | under 0.02% |

Parking the source mid nodes on pcas instead removed the memory too, but the charge that the nodes needed at each turn-on was lost to pcas, 4.3% at 4 uA and 17.8% at 16 uA. Parking the source tails on out as well gave the best balance of UP and DN timing, but the PMOS gate and junction leakage of the tails then reached out, 500 to 630 pA at the fast corner, against pump_idle_leakage's 500 pA.

## Later change

The source-switched legs that this note describes were replaced by steered legs on sources that never switch (see Charge pump: steered legs on sources that never switch). No source, gate line or tail moves at a pulse edge any more, and the compensation capacitors and the gate-line decoupling of this note are gone. The rows of this note stay met.
