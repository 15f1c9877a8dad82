# Charge pump: the first pulse after enable

## Failure

A 100 ns UP pulse that starts with pump_en moved vctrl by 0.59 mV instead of about 33 mV (wake testbench with a pulse added at TRACK entry, slow corner, 0.6 V held). With the output held, the pump delivered 2% of the pulse's charge in the first 100 ns and reached 4 uA only after about 0.5 us.

## Cause

While pump_en is low, every current-source gate line is clamped to its rail, and its decoupling capacitor with it. When pump_en rises, those capacitors share charge with the reference lines ipn and ipp, which dip and then recover at the 2 uA of the reference.

## Fix

The clamps are gone. The gate lines stay live whenever the bias runs, and pump_en gates only the switch decode, so enabling the pump moves no line. The own row first_pulse sends a 100 ns UP pulse one reference cycle after pump_en rises, after 50 us with pump_en low, which is where the phase detector's first comparison of TRACK falls. With the clamped lines a pulse 20 ns after the enable carried 1% of its charge; with live lines it carries the same as any pulse.

## A second failure at 16 uA

The first cut with live lines read -6 to -7% for that pulse at 16 uA at the fast corner, while the 25 ns pulses of pump_charge were within 2%. Eight sink fingers turning on at once drew their channel charge from the ibias line (3 pF) and from ncas, and the ibias diode, at 2 uA, needs about 140 ns to restore the line. The current sagged to 14.2 uA 10 ns into the pulse. A 25 ns pulse hides this, because its sag and the channel charge that a sink finger hands to out cancel.

The ibias line now has 9 pF, the sink cascodes are 1 um long instead of 3 um (a ninth of the gate area on ncas), and the sink fingers are the small 1.29 by 2 um ones. The current stays within 1.1% of 16 uA through a 100 ns pulse at the fast corner, and first_pulse reads -0.1 to +1.3% there.

## Later change

The source-switched legs that this note describes were replaced by steered legs on sources that never switch (see Charge pump: steered legs on sources that never switch). No source, gate line or tail moves at a pulse edge any more, and the compensation capacitors and the gate-line decoupling of this note are gone. The rows of this note stay met.
