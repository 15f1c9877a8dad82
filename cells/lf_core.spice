* lf_core: auto-zeroed loop filter without its sequencer
.include lf_bias.spice
.include lf_pump.spice
.include lf_opamp_core.spice
.include lf_autozero.spice
.include lf_filter.spice
.include lf_phases.spice

.subckt lf_core vdd vss ibias vref up dn isel1 isel0 rsel1 rsel0 hold sr_on pump_on vctrl

* switch phases
xphase vdd vss hold sr_on pump_on az az_b sx sx_b st st_b sr sr_b byp byp_b pump_en lf_phases

* bias, pump, op-amp, switches, filter
xbias vdd vss ibias iop ipp ncas pcas lf_bias
xpump vdd vss x up dn isel1 isel0 pump_en ipp ncas pcas lf_pump
xamp vdd vss vref n vout iop lf_opamp_core
xaz vdd vss x n vout vctrl vref az sx st st_b lf_autozero
xfilt vdd vss x vctrl tp rsel1 rsel0 sr sr_b byp byp_b lf_filter

* estimated wire loads between blocks
* Analog nets are short runs beside the capacitor array; the gate and bias lines cross the block.
xwx x vss cparasitic c=20f
xwn n vss cparasitic c=5f
xwout vout vss cparasitic c=10f
xwt vctrl vss cparasitic c=15f
xwref vref vss cparasitic c=10f
xwiop iop vss cparasitic c=10f
xwibias ibias vss cparasitic c=10f
xwipp ipp vss cparasitic c=10f
xwncas ncas vss cparasitic c=10f
xwpcas pcas vss cparasitic c=10f
xwaz az vss cparasitic c=8f
xwsx sx vss cparasitic c=8f
xwst st vss cparasitic c=8f
xwstb st_b vss cparasitic c=8f
xwsr sr vss cparasitic c=8f
xwsrb sr_b vss cparasitic c=8f
xwbyp byp vss cparasitic c=8f
xwbypb byp_b vss cparasitic c=8f
xwen pump_en vss cparasitic c=8f
.ends lf_core
