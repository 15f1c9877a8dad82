* x_leakage_ideal: known currents into x from each share
* The pump's share follows the enable, so that the enabled and disabled states differ.

bpump_case 0 x_pump i = {pump_disabled} + ({pump_idle} - {pump_disabled}) * v(enable_in) / {vdd}
iswitches_case 0 x_switches {switches}

* measurement under test
.include ../../benches/x_leakage_measure.spice
