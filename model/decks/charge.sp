switch charge onto the summing node through hold entry and wake
* An ideal integrator holds x at vref, standing in for the closed loop, and the charge that it gives x
* from S_x opening on is read from its output. The islands in HOLD are read too, because the model
* replaces them with those of the entry deck, where the real op-amp drives t. Integrating the current
* of a source instead gave errors of several fC, because the measure's trapezoids do not match the
* solver's integration of the large currents that flow and return at wake. The op-amp output is a source behind 4 kOhm, near 1 / gm of its
* second stage, at vref once S_az has closed in HOLD. It returns to vhold 1 us before wake, while x is
* still held, so that S_t closes with no voltage across it. The real output slews after S_t closes, but
* that charge only comes back, and integrating it would swamp the switch charges. pump_on stays low
* after wake so that S_b stays closed, and the run ends seven R C_I after S_r closes.
.param vdd=1.2 vhold=0.6 reference=0.4

* supplies and sequencer levels through kit buffers
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
vhold_in hold_src 0 pwl(0 0 2u 0 2.0001u {vdd} 8u {vdd} 8.0001u 0)
vsr_in sr_on_src 0 pwl(0 {vdd} 5.125u {vdd} 5.1251u 0 11.125u 0 11.1251u {vdd})
vpump_in pump_on_src 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
xbhold hold hold_src vdig 0 sg13g2_buf_1
xbsr sr_on sr_on_src vdig 0 sg13g2_buf_1
xbpump pump_on pump_on_src vdig 0 sg13g2_buf_1
vrsel rsel 0 0

* switch network as in lf_core
.include gates.spice
xaz vdd 0 x n vout t vref az sx st st_b lf_autozero
xfilt vdd 0 x t tp rsel rsel sr sr_b byp byp_b lf_filter
cosc t 0 0.5p
xwn n 0 cparasitic c=5f
xwout vout 0 cparasitic c=10f
xwt t 0 cparasitic c=15f

* loop and op-amp stand-ins
vref vref_src 0 {reference}
rref vref_src vref 200
vxref xref 0 {reference}
ex xint 0 xref x 1e6
cint x xint 10p
vamp amp 0 pwl(0 {vhold} 3u {vhold} 3.1u {reference} 7u {reference} 7.1u {vhold})
ramp amp vout 4k

.ic v(x)={reference} v(xint)=0 v(t)={vhold} v(tp)={vhold} v(xfilt.ci)={vhold} v(xfilt.bmid)={vhold} v(n)={reference} v(vout)={vhold}
.tran 2n 40u 0 20n

.control
save vdd xint t tp sx
run
let vth = v(vdd)[0] / 2
meas tran t_track find v(t) at=1.99u
meas tran sx_open when v(sx)=$&vth fall=1 td=7.5u
let wake_start = sx_open - 1n

* charge that the integrator gives x from S_x opening on
meas tran int_wake find v(xint) at=$&wake_start
meas tran int_quiet find v(xint) at=35u
meas tran int_end find v(xint) at=40u
let cint = 10p
let q_wake_all = cint * (int_end - int_wake)

* held islands
meas tran t_held find v(t) at=7.9u
meas tran tp_held find v(tp) at=7.9u

* take out the steady leakage into x, which the model counts over WAKE alone
let i_quiet = cint * (int_end - int_quiet) / 5u
let charge_wake_fc = (q_wake_all - i_quiet * (40u - wake_start)) * 1e15
let leak_quiet_pa = -i_quiet * 1e12
let eps_t_mv = (t_held - t_track) * 1e3
let eps_tp_mv = (tp_held - t_track) * 1e3
echo "leak_quiet_pa = $&leak_quiet_pa"
echo "charge_wake_fc = $&charge_wake_fc"
echo "eps_t_mv = $&eps_t_mv"
echo "eps_tp_mv = $&eps_tp_mv"
.endc
.end
