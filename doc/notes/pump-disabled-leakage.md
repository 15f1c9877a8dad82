# Charge pump: leakage with pump_en low

With pump_en low, lf_pump must leave out alone. Its net output current must stay under 0.5 nA at 85 C on the fast corner, because WAKE integrates it onto the held control voltage. The pump testbench reports it as `leak_pa`, with up and dn both high and both low.

## What failed

The first cut clamped only the current-source gates to their rails. At the fast corner the pump still sank about 2.3 nA. With the gates clamped, the switches still saw up and dn, and a source device at Vgs = 0 above a leaky switch conducts about 1 nA per 4 uA unit there, because the long-channel sg13_lv_nmos threshold falls close to 0.1 V when fast and hot.

Gating the switches with the enables as well did not help enough. The tail node between switch and source settled near 80 mV, so each device still sat only slightly below Vgs = 0. After the sink side was cured, the PMOS side sourced about 0.74 nA. Most of it was junction leakage of the node between PMOS source and cascode, which could only leave through the cascode into out, plus the drain junctions of the wide PMOS cascodes at out.

## Fix

| Change | Effect at fast, 85 C |
|---|---|
| Up and dn switches gated by pump_en (and the 3-unit leg by isel) | switches off whenever a leg is disabled |
| Sink tails pulled to vdd when disabled (xsink_unit_park, xsink_leg_park) | sink sources reverse-biased, sink side below 2 pA |
| Source mid nodes pulled to vss when disabled (xsource_unit_park, xsource_leg_park) | that junction leakage goes to vss, and the PMOS cascode is reverse-biased |
| PMOS cascode at gm/ID 12 (2.11 um instead of 6.99 um a finger) | less drain junction at out |

The net disabled current is now about 100 pA sourced into out at the fast corner, and about 1 pA or less at the typical and slow corners. The source parking devices carry no current while the pump is enabled. Note that the leakage of a parked sink switch runs from vdd to vss, so it shows up in the supply current, not at out.

The sink parking has since moved. Each sink switch is now a stacked pair, and the park device holds the foot between the two halves at vdd whenever the switch is off, enabled or not (see Charge pump: leakage while enabled and idle). A disabled sink leg still has its gate at vss and no leaky switch below its tail, so the disabled figures are unchanged.

## Gate lines no longer clamped

The gate clamps were removed when the pump's inner nodes got defined levels between pulses (see Charge pump: pulses of a train that differ from the first). With pump_en low every switch is off through the decode, and each leg rests exactly as it does between pulses, so the disabled current equals the idle current. The source mid nodes are parked on out and the source tails on vss in both states.

## Later change

The source-switched legs that this note describes were replaced by steered legs on sources that never switch (see Charge pump: steered legs on sources that never switch). No source, gate line or tail moves at a pulse edge any more, and the compensation capacitors and the gate-line decoupling of this note are gone. The rows of this note stay met.
