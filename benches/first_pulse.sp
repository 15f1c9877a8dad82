first_pulse: charge of the first UP pulse of TRACK
* The operating point is taken with pump_en low, as in HOLD, and pump_en stays low for 50 us of HOLD
* and WAKE before it rises through its kit buffer. The phase detector leaves reset with ready, so the
* 100 ns UP pulse starts one reference cycle after pump_en, at the first rising clock edge of TRACK.

.param vdd=1.2 vout=0.4 isel=0
.param tref=6.25u tenable=50u width=100n
.param tpulse={tenable+tref}
.csparam supply={vdd}
.csparam tenable={tenable}
.csparam tenabled={tenable+2n}
.csparam tpulse={tpulse}
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include pump_fixture.spice

* one UP pulse, no DN
vup up_in 0 pulse(0 {vdd} {tpulse} 1n 1n {width} 1)
vdn dn_in 0 0

.tran 5n {tpulse+1.7u} 0 10n

.control
save vdd up pump_en isel1 isel0 vhold#branch

* Turn the fixture's enable into a step at tenable, because the fixture holds it high.
alter @ven[pwl] = [ 0 0 $&tenable 0 $&tenabled $&supply ]
run

* read the enable edge and the selected current
* The enable measure fails, and voids the run, if pump_en did not start low.
let half = v(vdd)[0] / 2
meas tran enable_at when v(pump_en)=$&half rise=1
let enable_to_pulse_us = (tpulse - enable_at) * 1e6
let low = v(isel1)[0] gt half
let selected = v(isel0)[0] gt half
let current = 1e-6 * low + 4e-6 * (1 + 3 * selected) * (1 - low)

* read the width at the pump pin
meas tran width_up trig v(up) val=$&half rise=1 targ v(up) val=$&half fall=1

* integrate the pulse with the decay that follows it
let from = tpulse - 100n
let to = tpulse + 1.6u
meas tran charge_sunk integ vhold#branch from=$&from to=$&to

* report, positive when the pulse carries too much charge
let charge_fc = -charge_sunk * 1e15
let charge_err_pct = 100 * (-charge_sunk / (current * width_up) - 1)
echo "enable_to_pulse_us = $&enable_to_pulse_us"
echo "charge_fc = $&charge_fc"
echo "charge_err_pct = $&charge_err_pct"
.endc

.end
