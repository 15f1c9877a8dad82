* pump_offset: net charge of simultaneous UP and DN pulses, as in lock

.param vdd=1.2 vout=0.4 isel=0
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include pump_fixture.spice

* four pairs of 2 ns pulses from rest, one a reference cycle, with the same source edges on both pins
vup up_in 0 pulse(0 {vdd} 0.5u 0.1n 0.1n 2n 6.25u 4)
vdn dn_in 0 pulse(0 {vdd} 0.5u 0.1n 0.1n 2n 6.25u 4)

.tran 0.1n 25.5u 0 5n

.control
save vdd isel1 isel0 vhold#branch
run

* read the selected current
let half = v(vdd)[0] / 2
let low = v(isel1)[0] gt half
let selected = v(isel0)[0] gt half
let current = 1e-6 * low + 4e-6 * (1 + 3 * selected) * (1 - low)

* integrate the net output charge over the first and the last pair, each with the decay after it
* The current before the first pair is taken off, so that idle leakage does not count.
meas tran idle avg vhold#branch from=0.2u to=0.45u
meas tran charge_first integ vhold#branch from=0.45u to=6.45u
meas tran charge_last integ vhold#branch from=19.2u to=25.2u
let net_first = -(charge_first - idle * 6u)
let net_last = -(charge_last - idle * 6u)

* report each as a timing offset, positive when UP carries more
let first_fc = net_first * 1e15
let last_fc = net_last * 1e15
let offset_first_ns = net_first / current * 1e9
let offset_last_ns = net_last / current * 1e9
echo "net_first_fc = $&first_fc"
echo "net_last_fc = $&last_fc"
echo "offset_ns = $&offset_first_ns"
echo "offset_ns = $&offset_last_ns"
.endc

.end
