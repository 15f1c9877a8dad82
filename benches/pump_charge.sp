* pump_charge: charge per UP and DN pulse, first and later pulses of a train

.param vdd=1.2 vout=0.4 isel=0
.param width={0.4p/(isel >= 2 ? 1u : 4u*(1+3*isel))}
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include pump_fixture.spice

* four UP pulses, then four DN pulses, one a reference cycle
* The pump starts from its operating point, so the first pulse of each train starts as after a long idle.
vup up_in 0 pulse(0 {vdd} 0.5u 1n 1n {width} 6.25u 4)
vdn dn_in 0 pulse(0 {vdd} 25.5u 1n 1n {width} 6.25u 4)

.tran 1n 50.5u 0 5n

.control
save vdd up dn isel1 isel0 vhold#branch
run

* read the selected current and the widths at the pump pins
let half = v(vdd)[0] / 2
let low = v(isel1)[0] gt half
let selected = v(isel0)[0] gt half
let current = 1e-6 * low + 4e-6 * (1 + 3 * selected) * (1 - low)
meas tran width_up trig v(up) val=$&half rise=1 targ v(up) val=$&half fall=1
meas tran width_dn trig v(dn) val=$&half rise=1 targ v(dn) val=$&half fall=1

* integrate the first and the last pulse of each train with the decay that follows it
meas tran charge_up_first integ vhold#branch from=0.3u to=6.5u
meas tran charge_up_last integ vhold#branch from=19.05u to=25.3u
meas tran charge_dn_first integ vhold#branch from=25.3u to=31.55u
meas tran charge_dn_last integ vhold#branch from=44.05u to=50.3u

* report, positive when a pulse carries too much charge
let up_first_pct = 100 * (-charge_up_first / (current * width_up) - 1)
let up_last_pct = 100 * (-charge_up_last / (current * width_up) - 1)
let dn_first_pct = 100 * (charge_dn_first / (current * width_dn) - 1)
let dn_last_pct = 100 * (charge_dn_last / (current * width_dn) - 1)
let memory_up = up_last_pct - up_first_pct
let memory_dn = dn_last_pct - dn_first_pct
let charge_up_fc = -charge_up_first * 1e15
let charge_dn_fc = charge_dn_first * 1e15
echo "charge_up_fc = $&charge_up_fc"
echo "charge_dn_fc = $&charge_dn_fc"
echo "charge_up_err_pct = $&up_first_pct"
echo "charge_up_err_pct = $&up_last_pct"
echo "charge_dn_err_pct = $&dn_first_pct"
echo "charge_dn_err_pct = $&dn_last_pct"
echo "memory_up_pct = $&memory_up"
echo "memory_dn_pct = $&memory_dn"
.endc

.end
