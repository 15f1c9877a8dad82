hold entry with the real op-amp
* The loop tracks through C_p alone with x floating, as in the whole circuit, and t and the C_I island
* are read once HOLD has settled. The op-amp's output impedance sets how the switch charges split at
* hold entry, which a source in its place does not give.
.param vdd=1.2 vhold=0.6 reference=0.4

* supplies and sequencer levels through kit buffers
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
iref vdd ibias 2u
vref vref_src 0 {reference}
rref vref_src vref 200
vhold_in hold_src 0 pwl(0 0 3u 0 3.0001u {vdd})
vsr_in sr_on_src 0 pwl(0 {vdd} 6.125u {vdd} 6.1251u 0)
vpump_in pump_on_src 0 pwl(0 {vdd} 2u {vdd} 2.0001u 0)
xbhold hold hold_src vdig 0 sg13g2_buf_1
xbsr sr_on sr_on_src vdig 0 sg13g2_buf_1
xbpump pump_on pump_on_src vdig 0 sg13g2_buf_1
vrsel rsel 0 0

* op-amp, switches and filter as in lf_core, without the pump
.include gates.spice
xbias vdd 0 ibias iop ipp ncas pcas lf_bias
xamp vdd 0 vref n vout iop lf_opamp_core
xaz vdd 0 x n vout t vref az sx st st_b lf_autozero
xfilt vdd 0 x t tp rsel rsel sr sr_b byp byp_b lf_filter
cosc t 0 0.5p
xwx x 0 cparasitic c=20f
xwn n 0 cparasitic c=5f
xwout vout 0 cparasitic c=10f
xwt t 0 cparasitic c=15f
xwref vref 0 cparasitic c=10f

.ic v(t)={vhold} v(tp)={vhold} v(xfilt.ci)={vhold} v(xfilt.bmid)={vhold} v(x)={reference} v(n)={reference} v(vout)={vhold}
.tran 2n 5u 0 20n

.control
save vdd vref x t tp
run

* t, the island and x just before hold entry and once HOLD has settled
meas tran t_track find v(t) at=2.99u
meas tran x_track find v(x) at=2.99u
meas tran t_held find v(t) at=5u
meas tran tp_held find v(tp) at=5u
let entry_t_mv = (t_held - t_track) * 1e3
let entry_tp_mv = (tp_held - t_track) * 1e3
let entry_x_mv = (x_track - v(vref)[0]) * 1e3
echo "entry_t_mv = $&entry_t_mv"
echo "entry_tp_mv = $&entry_tp_mv"
echo "entry_x_mv = $&entry_x_mv"
.endc
.end
