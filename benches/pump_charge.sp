* pump_charge: charge per UP and DN pulse

.param vdd=1.2 vout=0.4 isel=0
.param width={0.4p/(4u*(1+3*isel))}
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include pump_fixture.spice

* one UP pulse, then one DN pulse, each from rest
* The pump starts from its operating point, so both tails begin fully decayed, as after a long idle.
vup up_in 0 pulse(0 {vdd} 0.2u 1n 1n {width} 10u)
vdn dn_in 0 pulse(0 {vdd} 1.7u 1n 1n {width} 10u)

.tran 1n 3.2u

.control
save vdd up dn isel vhold#branch
run

* read the selected current and the widths at the pump pins
let half = v(vdd)[0] / 2
let selected = v(isel)[0] gt half
let current = 4e-6 * (1 + 3 * selected)
meas tran width_up trig v(up) val=$&half rise=1 targ v(up) val=$&half fall=1
meas tran width_dn trig v(dn) val=$&half rise=1 targ v(dn) val=$&half fall=1

* integrate each pulse with the decay that follows it
meas tran charge_sunk integ vhold#branch from=0.1u to=1.6u
meas tran charge_sourced integ vhold#branch from=1.6u to=3.2u

* report, positive when a pulse carries too much charge
let charge_up_err_pct = 100 * (-charge_sunk / (current * width_up) - 1)
let charge_dn_err_pct = 100 * (charge_sourced / (current * width_dn) - 1)
let charge_up_fc = -charge_sunk * 1e15
let charge_dn_fc = charge_sourced * 1e15
echo "charge_up_fc = $&charge_up_fc"
echo "charge_dn_fc = $&charge_dn_fc"
echo "charge_up_err_pct = $&charge_up_err_pct"
echo "charge_dn_err_pct = $&charge_dn_err_pct"
.endc

.end
