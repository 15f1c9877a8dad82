leakage into the summing node while tracking
* Sources hold every node that the loop holds in TRACK, so the operating point needs no .ic and no DC
* path through the capacitors: x (in x_leakage_measure) and vref at the reference, n at the
* reference as the op-amp's inverting input, and vout at vhold, with t on vout through S_t. The
* op-amp is left out, and a mirror diode loads its bias line.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/lf_bias.spice
.include ../cells/lf_pump.spice
.include ../cells/lf_autozero.spice
.param vdd=1.2 vhold=0.6 isel=0
.param reference=0.4

* supplies and references
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
iref vdd ibias 2u
vref vref_src 0 {reference}
rref vref_src vref 200

* hold the op-amp's nodes
vn n 0 {reference}
vout vout 0 {vhold}
xopamp_diode iop iop vdd vdd sg13_lv_pmos w=3.5u l=1u as=1.19p ad=1.19p ps=7.68u pd=7.68u

* switch gates in TRACK and the pump pins through kit cells
vhigh high_src 0 {vdd}
xbon on high_src vdig 0 sg13g2_buf_1
xboff off 0 vdig 0 sg13g2_buf_1
visel1 isel1_src 0 {floor(isel/2)*vdd}
visel0 isel0_src 0 {(isel-2*floor(isel/2))*vdd}
xbisel1 isel1 isel1_src vdig 0 sg13g2_buf_1
xbisel0 isel0 isel0_src vdig 0 sg13g2_buf_1
xbenable pump_en enable_in vdig 0 sg13g2_buf_1

* blocks as in lf_core, S_t on, S_x and S_az off, up and dn low
xbias vdd 0 ibias iop ipp ncas pcas lf_bias
xpump vdd 0 x_pump off off isel1 isel0 pump_en ipp ncas pcas lf_pump
xaz vdd 0 x_switches n vout vctrl vref off off on off lf_autozero
cosc vctrl 0 0.5p

* hold x, sense each share and read both enable states
.include x_leakage_measure.spice

.end
