* pump_first_ideal: known first pulses into a held output
* Plain sources stand in for the fixture. Each pulse of the pump is a current pulse with the same edges
* as its pin pulse, so its charge is exactly (1 + error) I t, with t read at half the supply.

.param current={4u*(1+3*isel)}
.param width={0.4p/current}

* supply, selects and the two wakes
vsupply vdd 0 {vdd}
visel isel 0 {isel*vdd}
vbias bias_en 0 pwl(0 0 0.2u 0 0.201u {vdd} 5.2u {vdd} 5.201u 0 7.2u 0 7.201u {vdd})
ven pump_en 0 pwl(0 0 3.2u 0 3.201u {vdd} 5.2u {vdd} 5.201u 0 10.2u 0 10.201u {second*vdd})
vup up 0 pulse(0 {vdd} {3.2u+lag} 1n 1n {width} 100u)
vdn dn 0 pulse(0 {vdd} {10.2u+lag} 1n 1n {width} 100u)

* held output and the pump's charge
vhold out 0 {vout}
isink out 0 pulse(0 {current*(1+up_error)} {3.2u+lag} 1n 1n {width} 100u)
isource 0 out pulse(0 {current*(1+dn_error)} {10.2u+lag} 1n 1n {width} 100u)

.tran 1n 12u

* measurement under test
.include ../../benches/pump_first_measure.spice
