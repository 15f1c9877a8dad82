* pump_ideal: a pump of known currents, output resistances and leakage
* UP sinks iup from out and DN sources idn into out, each while its pin and the enable are high, and each
* changes with out by its own resistance about 0.4 V.

vsupply vdd 0 {vdd}
vhold out 0 {vout}
ven pump_en_in 0 {vdd}
vup up_in 0 0
vdn dn_in 0 0
bup out 0 i = u(v(up_in) - {vdd} / 2) * u(v(pump_en_in) - {vdd} / 2) * ({iup} + (v(out) - 0.4) / {rup})
bdn 0 out i = u(v(dn_in) - {vdd} / 2) * u(v(pump_en_in) - {vdd} / 2) * ({idn} - (v(out) - 0.4) / {rdn})
bleak 0 out i = {leak_on} * u(v(pump_en_in) - {vdd} / 2) + {leak_off} * (1 - u(v(pump_en_in) - {vdd} / 2))

* measurement under test
.include ../../benches/pump_measure.spice
