# Wake testbench: control voltage after the pump enable

The wake testbench reads vctrl 9 us after ready rises, with up and dn low, and prints its change from the wake read as enable_step_mv. The row enable_step bounds it within 0.1 mV at every corner, with 0.4, 0.6 and 0.8 V held.

## Failure

At fast_1p32V_85C the change reads -0.27, -0.29 and -0.30 mV at 0.4, 0.6 and 0.8 V held (-0.16 to -0.18 mV with rsel = 1). At the typical and slow corners it reads -0.003 to -0.031 mV. These are nominal runs, extracted core, the other cells from their schematics, with the pump whose gate lines are always live.

## Cause

The change comes from leakage into x, not from the enable. S_b opens 10 ns after ready rises and pump_en rises 10 ns later. vctrl dips by 0.17 mV, overshoots by 0.33 mV within 0.2 us and has settled long before the read. A steady current into x, however, flows through R_z into C_I. Its drop across R_z grows, with the time constant R_z C_p, from what it was across the 150 kOhm of S_b to the whole R_z, and C_I ramps at I / C_I. At the fast corner with 0.4 V held, the drop across R_z grows by 0.20 mV and C_I falls by 0.07 mV over the 9 us, which is the whole change.

An operating point with the switches as in TRACK (fast corner, x at 0.40 V) gives the current into x.

| Source | Current into x |
|---|---|
| S_x dummy (xdx), gate at vdd through TRACK | 113 pA |
| lf_pump, enabled and idle | 92 pA |
| lf_filter | 0 pA |

With the gate of xdx tied to vss in a copy of the run, the change fell to -0.135 mV, in line with the 92 pA that remain. Scaled from these runs, the row needs under about 75 pA into x at 85 C.

## With the parked pump

Parking the pump's inner nodes (see Charge pump: pulses of a train that differ from the first) puts its PMOS mid nodes on out, and their gate-edge junctions leak into x at 85 C. The kit's junction model charges that leakage to the width of each gate edge, not to the drain area, so sharing diffusions does not lower it.

| Variant | Pump leakage into x, fast | enable_step, fast | Source |
|---|---|---|---|
| live gate lines, floating mid nodes | 92 pA | -0.27 to -0.30 mV | nominal wake runs, every level |
| the same, gate of the S_x dummy at vss in a copy | 92 pA | -0.135 mV | one run, 0.4 V held |
| parked nodes, 4 um sink fingers, source tails on pcas | 280 to 365 pA | -0.57 mV at worst | sign-off run |
| parked nodes as in the cells | 193 to 264 pA | -0.44 to -0.46 mV | sign-off run |
| the cells with 0.15 um rest and park switches | 150 to 177 pA | not run | pump testbench only |

The last row shows that a third of the pump's share comes from the gate current of its rest and park switches, whose gates sit at vdd between pulses. The rest is the PMOS cascode and source edges on the mid nodes and out, about 5 pA per um of width at the fast corner.

## Status

The row is missed at the fast corner and stands in signoff/pending. The dummy on x is kept on purpose (see Auto-zero: gate leakage of the S_az dummy), because the multiplier corrects leakage at x while it tracks, and the pump's idle current is within its own row (0.5 nA).

## Later change

The S_x dummy is gone, and S_x is 0.5 by 0.3 um (see Auto-zero: gate leakage of the S_x dummy). lf_autozero now puts -0.13 pA into x at the fast corner, and enable_step reads -0.30 to -0.32 mV there (-0.18 to -0.19 mV with rsel = 1), from the pump's 225 pA alone.

With the steered pump (see Charge pump: steered legs on sources that never switch) the pump puts 16.9 pA into x at the fast corner, and enable_step reads -0.045 to -0.068 mV there (-0.024 to -0.042 mV with rsel = 1, own row enable_step_rsel1), so both rows are met. Both figures come from nominal wake runs at the fast corner on the schematic with the extracted op-amp core.
