charge that S_az leaves on n at wake
* The op-amp sits in unity feedback through S_az, as in HOLD, with x and t on sources. At wake n is read
* just before S_x opens, so the op-amp has the same freedom during S_az's edge as in the whole circuit.
.param vdd=1.2 vhold=0.6 reference=0.4

vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
iref vdd ibias 2u
vref vref_src 0 {reference}
rref vref_src vref 200
vhold_in hold_src 0 pwl(0 {vdd} 2u {vdd} 2.0001u 0)
vsr_in sr_on_src 0 0
vpump_in pump_on_src 0 0
xbhold hold hold_src vdig 0 sg13g2_buf_1
xbsr sr_on sr_on_src vdig 0 sg13g2_buf_1
xbpump pump_on pump_on_src vdig 0 sg13g2_buf_1

* op-amp, switches and the nodes around them
.include gates.spice
xbias vdd 0 ibias iop ipp ncas pcas lf_bias
xamp vdd 0 vref n vout iop lf_opamp_core
xaz vdd 0 x n vout t vref az sx st st_b lf_autozero
xwn n 0 cparasitic c=5f
xwout vout 0 cparasitic c=10f
vx x 0 {reference}
vt t 0 {vhold}

.tran 0.2n 2.3u 0 2n

.control
save vdd n sx
run
let vth = v(vdd)[0] / 2
meas tran sx_open when v(sx)=$&vth fall=1 td=1.5u
let sx_edge = sx_open - 1n
meas tran n_before find v(n) at=1.99u
meas tran n_after find v(n) at=$&sx_edge
let dn_mv = (n_after - n_before) * 1e3
echo "dn_mv = $&dn_mv"
.endc
.end
