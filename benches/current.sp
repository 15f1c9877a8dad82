active supply current while tracking
* The filter leaves reset through HOLD and WAKE into TRACK, then tracks with one UP and DN pulse pair a
* reference cycle, as a phase detector gives in lock. The supply current of the IP, bias reference
* included, is averaged over two reference cycles of TRACK.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/lf_top.spice
.param vdd=1.2 isel=0
.param tref=6.25u tpulse=25n

* supplies and references
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
vref vref_src 0 0.4
rref vref_src vref 200
iref vdd ibias 2u

* clock, reset, selects, lock pulses
vclk clk_src 0 pulse(0 {vdd} 1u 2n 2n {tref/2-2n} {tref})
xbclk clk_ref clk_src vdig 0 sg13g2_buf_1
* Icarus sees reset only on a falling edge, so rst_n starts high for 2 ns
vrst rst_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 0.5u 0 0.502u {vdd})
xbrst rst_n rst_src vdig 0 sg13g2_buf_1
xbslp sleep 0 vdig 0 sg13g2_buf_1
xbrezero rezero 0 vdig 0 sg13g2_buf_1
vsel1 sel1_src 0 {floor(isel/2)*vdd}
vsel0 sel0_src 0 {(isel-2*floor(isel/2))*vdd}
xbisel1 isel1_pin sel1_src vdig 0 sg13g2_buf_1
xbisel0 isel0_pin sel0_src vdig 0 sg13g2_buf_1
xbrsel1 rsel1_pin sel1_src vdig 0 sg13g2_buf_1
xbrsel0 rsel0_pin sel0_src vdig 0 sg13g2_buf_1
vpulse pulse_src 0 pulse(0 {vdd} 4.4u 1n 1n {tpulse} {tref})
xbup up pulse_src vdig 0 sg13g2_buf_1
xbdn dn pulse_src vdig 0 sg13g2_buf_1

xtop vdd 0 ibias vref up dn isel1_pin isel0_pin rsel1_pin rsel0_pin clk_ref rst_n sleep rezero vctrl ready lf_top
cosc vctrl 0 0.5p
.ic v(vctrl)=0.6 v(xtop.xcore.tp)=0.6 v(xtop.xcore.xfilt.ci)=0.6 v(xtop.xcore.x)=0.4 v(xtop.xcore.n)=0.4 v(xtop.xcore.vout)=0.4

.tran 5n 52u 0 20n

.control
save vdd ready i(vdd)
run
let vth = v(vdd)[0] / 2

* two cycles of TRACK, from the second clock edge after ready rose
meas tran tready when v(ready)=$&vth rise=1
let tfrom = tready + 2 * 6.25u
let tto = tfrom + 2 * 6.25u
meas tran iavg avg i(vdd) from=$&tfrom to=$&tto
let idd = -1e6 * iavg
echo "idd_ua = $&idd"
.endc
.end
