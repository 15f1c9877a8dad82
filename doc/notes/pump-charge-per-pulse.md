# Charge pump: charge per pulse

Each UP or DN pulse of lf_pump must deliver I times t to out, where t is the pulse width at the pump pin. The pump_charge testbench checks this. It holds out at vout, sends one UP and one DN pulse of 0.4 pC nominal (100 ns at 4 uA, 25 ns at 16 uA) through kit buffers, starting from the operating point, and integrates the output current for 1.5 us after each pulse. It prints `charge_up_err_pct` and `charge_dn_err_pct`, both 100 (Q / (I t) - 1), so a positive figure means too much charge.

## What failed

The DC currents matched within 0.5%, but the DN side gave 6.5% too little charge at typical with isel = 0 and 19% too little at the slow corner. With isel = 1 both sides failed badly, UP by about -33% and DN by -54 to -72%.

## Cause

A switch at the source of a current source turns the device fully off between pulses. Its tail decays toward the gate voltage, and at turn-on the device must rebuild its channel. That charge is drawn from the gate node, which hangs on the reference diode (about 42 kOhm at 2 uA) through a pass gate. At 16 uA the PMOS gate line jumped by 90 mV, so the current ramped up over 40 ns and most of a 25 ns pulse was lost. The cascode lines pcas and ncas, which come from 1 uA branches in lf_bias, were kicked the same way by the cascode channels (pcas rose by up to 155 mV). A high pcas squeezes the Vds of the PMOS sources during the pulse, which costs most at the slow corner.

Two effects push the other way once the gate lines are held. After turn-off the tail and the channel of each source hand their charge to out, and the mid node between source and cascode returns the charge that it took at turn-on.

## Fix

| Change | Devices | Effect |
|---|---|---|
| Compensation capacitors from each switch gate to its source gate, 1.75 fF (NMOS) and 4.5 fF (PMOS) a finger | xsink_*_compensate, xsource_*_compensate | the switch gate edge supplies the channel charge |
| cap_cmim of 1.5 pF on every sink gate node and 1.35 pF on every source gate node, to its own rail | xsink_*_decouple, xsource_*_decouple | what the compensation leaves moves the gate by a few mV |
| cap_cmim of 2.25 pF on pcas and 0.13 pF on ncas, inside the pump | xpcas_decouple, xncas_decouple | no Vds squeeze during DN, and the small ncas dip offsets part of the sink tail charge |
| Each PMOS tail held at its own gate between DN pulses, through an NMOS pair that opens when the leg is disabled | xsource_*_rest, xsource_*_rest_enable | the tail and channel charge of a finished pulse goes to the gate line, and every pulse starts from the same tail voltage |

The decoupling capacitors were first MOS capacitors, which must sit at the Vgs of the source they hold. A first try with NMOS capacitors under the PMOS gate lines had 0.7 V across the oxide and leaked 11 nA each at 85 C on the fast corner, which moved the DC mismatch to -2.8%. The PMOS compensation was first set to 5 fF with the pump_charge testbench at typical, which measures a first pulse, and was lowered to 4.5 fF between the first pulse and the later pulses of a train (see Increment: why the DN figure reads high with isel = 1). The NMOS value was first 2 fF and was lowered to 1.75 fF over the three corners once the sink switches became stacked pairs. They are now cap_cmim of the capacitance that the MOS capacitors really had (see the design note "Charge pump: MIM decoupling of the bias lines").

## Figures after the fix

Charge error in percent, over vout = 0.35, 0.40 and 0.45 V, before the sink switches were stacked.

| Corner | isel | UP before | UP after | DN before | DN after |
|---|---|---|---|---|---|
| typical | 0 | -0.6 to -0.5 | +1.6 | -6.5 | -0.8 to -0.7 |
| typical | 1 | -34.0 to -32.2 | -0.3 to -0.1 | -58.9 to -58.7 | -2.4 to -2.3 |
| slow | 0 | -1.7 to -1.4 | +0.8 to +1.1 | -18.9 to -18.8 | -0.1 to 0.0 |
| slow | 1 | -35.9 to -32.5 | -1.6 to -0.1 | -72.4 to -72.1 | +0.1 to +0.3 |
| fast | 0 | +0.5 to +0.8 | +2.5 to +2.7 | -5.4 | -0.4 |
| fast | 1 | -34.1 to -33.1 | +1.5 to +1.6 | -54.4 to -54.3 | -3.8 to -3.7 |

The 1% goal is not met. With 100 ns pulses the UP side keeps the charge that its tail takes from out after each pulse, which the ncas dip cannot offset without overshooting at 25 ns. Holding the PMOS tails at their gates also removed the PMOS switch leakage that used to offset the sink switch leakage at out, so the enabled, idle pump sank 6.3 nA at the fast corner with isel = 1. The note on leakage while enabled and idle (Charge pump: leakage while enabled and idle) covers the cause and the fix, together with the charge figures after it.

The DC figures of the pump testbench are unchanged. Mismatch stays within 0.47% and the disabled leakage at most 103 pA at every corner. The sink output resistance at 16 uA stays at 2.1, 3.5 and 4.0 MOhm at 0.30, 0.40 and 0.50 V at typical.

## Later change

The source-switched legs that this note describes were replaced by steered legs on sources that never switch (see Charge pump: steered legs on sources that never switch). No source, gate line or tail moves at a pulse edge any more, and the compensation capacitors and the gate-line decoupling of this note are gone. The rows of this note stay met.
