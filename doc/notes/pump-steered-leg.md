# Charge pump: steered legs on sources that never switch

Every source of lf_pump now conducts all the time. A leg's sources feed one node A, and two equal cascodes share it: one drains into out, the other (the dump) into the far rail. A switch in the source of each cascode steers the leg's current from the dump to out for the length of a pulse. Between pulses the source of the out cascode (node B) is parked on out by a minimum NMOS switch, so the charge that B gives at turn-on returns to out at turn-off. The references carry a conducting copy of the out switch between source and cascode, as the legs do. The UP current crosses from the PMOS source reference through eight PMOS fingers into an eight-finger NMOS diode (sink_feed and sink_ref), so UP against DN compares two pairs of mirrors whose cascodes all drain near out.

The design replaced the source-switched legs of the design notes on the UP and DN timing offset, on mismatch over samples and on the control voltage after the pump enable. The failures below were met while it was built. All figures come from the schematic of lf_bias and lf_pump in the pump testbenches (`signoff sim signoff/azlf.toml BENCH --corner CORNER --samples 0`), unless a row says otherwise.

## Nominal mismatch at the fast corner

The first cut fed the PMOS reference from an NMOS crossing of eight fingers at 16 uA in lf_bias, as before, with NMOS sources of 5.03 by 8 um at gm/ID 12 and 0.15 V of Vds. It read -1.0 to -2.7% at the fast corner (DN long) against the 0.5% that the nominal part may take. The NMOS sources sat near triode, with an intrinsic gain of about 11, so a source's current followed the level at which its cascode drained. The crossing drains at ipp (0.77 V when fast), the ibias diode at its gate (0.27 V), and an operating point showed the crossing's source node 18 to 24 mV above the diode's.

The fix has three parts. The UP current crosses from the source reference too, so that the crossing in lf_bias only sets the pump's current, not the ratio, and every reference whose mismatch counts drains near out. The NMOS sources run at gm/ID 9 (3.64 by 10 um), so the sink diode's gate, at 0.32 to 0.45 V, keeps its own cascode saturated. The sink sources get 0.25 V of Vds (rncas 250 kOhm) and the PMOS sources 0.35 V less the switch (rpcas 175 kOhm). The nominal mismatch then reads -0.12 to +0.43% over the three corners, both currents and out at 0.35 to 0.45 V.

## Output resistance at 16 uA

With the cascodes of the old pump (2.76 by 1 um, gm/ID 19.5), the UP side read 1.35 MOhm at 0.35 V and 2.6 MOhm at 0.40 V at the fast corner, because its cascode had 0.12 V at 85 C. The NMOS cascodes now run at gm/ID 22 (4.38 by 1 um), and the own rows pump_rout_up and pump_rout_down judge 2 MOhm at 0.40 V, where x sits. At the fast corner the UP side reads 1.5, 2.9 and 3.5 MOhm at 0.35, 0.40 and 0.45 V with isel = 1. The low end stays under 2 MOhm there, because more cascode headroom would take Vds from the sources. The kit's NMOS has an intrinsic gain of only 20 to 27 at these lengths. The DN side keeps 9 to 11 MOhm.

## Leakage into out

The first cut put 53 to 66 pA into out at 85 C on the fast corner, with every PMOS device of a DN leg in the n-well at vdd. An operating point of the 0.5 um PMOS out switch showed 8.6 pA into its drain on B: 4.5 pA of channel current from A, 2.7 pA from the junction at the gate edge and 1.4 pA of gate current. The PMOS out and dump cascodes now sit in wells tied to their own sources, so their junctions on out and on B see no voltage between pulses, and the PMOS switches are 0.3 um wide per 4 uA. The pump then puts 13 to 22 pA into out at the fast corner. The junction of those wells to the substrate sits on B, is not in the schematic and is not estimated here. It drains B toward vss, so it takes current out of x rather than adding to it.

| Devices on out, or on the node B that is parked on out | Kind | Gate edge |
|---|---|---|
| sink out cascodes, drains on out and sources on B | NMOS, gate at ncas, just above out | 35.0 um each side |
| sink out switches, drains on B | NMOS, gate at vss | 2.0 um |
| source out cascodes, drains on out and sources on B | PMOS, well on B | 2.4 um each side |
| source out switches, drains on B | PMOS, gate at vdd | 1.2 um |
| parks, one in each leg | NMOS, 0.15 by 0.13 um, gate at vdd | 4 gates, 0.3 um each |

The PMOS drain edges of the out switches and the gates of the four parks are what remain. The x_leakage testbench (lf_bias, lf_pump and lf_autozero in TRACK) reads 16.8 pA into x at the fast corner, both isel codes.

## Steering gates that crossed where neither switch conducts

The out and dump switch gates of a leg come from one NAND, through a pass gate and an inverter for one and two inverters for the other, and the last inverters are skewed so that the gates cross where both switches conduct. With the pass gates first sized for equal mean delay at the typical corner, the UP gates crossed at 0.55 V at the slow corner at the start of a pulse, while an NMOS switch there needs about 0.7 V, so A floated for a few picoseconds. The UP pass gates are now 0.4 and 0.8 um and the last UP inverters have a 1.5 um PMOS over a 0.15 um NMOS, and the DN ones 0.3 over 0.8 um. A scratch transient of two 2 ns pulse pairs (gates crossing at the start and end of a pulse, unit leg, out at 0.40 V) reads:

| Corner | UP start | UP end | DN start | DN end |
|---|---|---|---|---|
| typ_1p20V_25C | 1.00 V | 0.85 V | 0.16 V | 0.15 V |
| slow_1p08V_m40C | 0.82 V | 0.79 V | 0.06 V | 0.11 V |
| fast_1p32V_85C | 1.15 V | 0.89 V | 0.23 V | 0.18 V |

At the typical corner the two gates of a leg overlap for 10 to 15 ps at mid-supply at both edges of UP and DN, and the out switches of UP and DN stay on for the same 2.075 ns within 1 ps.

## Edge charge

The charge that a pulse hands to out beyond I t, from pump_charge (100 ns at 4 uA, 25 ns at 16 uA) against the DC current of the pump testbench, and the net charge of a simultaneous 2 ns UP and DN pair from pump_offset, all with out at 0.40 V:

| Corner | UP edge, 4 uA | DN edge, 4 uA | 2 ns pair, 4 uA | 2 ns pair, 16 uA |
|---|---|---|---|---|
| typ_1p20V_25C | -0.18 fC | -0.11 fC | -0.03 fC | -0.30 fC |
| slow_1p08V_m40C | -0.40 fC | -0.39 fC | -0.11 fC | -0.34 fC |
| fast_1p32V_85C | -0.38 fC | +0.02 fC | -0.10 fC | -0.49 fC |

A 4 uA leg thus leaves at most 0.11 fC per pulse pair, about 0.05 fC per 2 uA finger, against the 0.2 fC that a 1 uA leg may leave. pump_offset reads -0.06 to +0.002 ns over the corners, both currents and out at 0.35 to 0.45 V, and the pulses of a train agree within 0.02%.

## Matching

The sources are sized by Pelgrom's law from the one-finger spreads recorded in the design note on mismatch over samples (sizing/pump.py): 0.6% a 2 uA finger, which gives 0.65% at one sigma for UP against DN at 4 uA, two fingers against eight on each side. pump_mismatch_3sigma reads -1.84 to +1.95% (mean minus and plus 3 sigma of the row's ten samples) over the three corners.

## Cost

Every leg steers its current in every phase, so the IP draws 92.7 uA while tracking at typical (current testbench), against 57 uA before, and about the same in HOLD.
