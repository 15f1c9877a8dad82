wake step of the auto-zeroed loop filter
* The operating point is taken in HOLD, with the op-amp in unity feedback, x, n and vout preset to
* vref and t, t' and the node of C_I to vhold by .ic. Reset keeps HOLD, and the run goes through
* WAKE, TRACK, PUMP_OFF, eight cycles of HOLD (50 us), WAKE and 9 us of TRACK with the pump enabled
* and up and dn low. The offset is auto-zeroed in the first HOLD, so every figure is read after a real
* auto-zero. The supply current in HOLD is averaged from 3 us after the second hold entry to wake.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/lf_top.spice
.param vdd=1.2 vhold=0.6 rsel=0 isel=0
.param tref=6.25u tsleep_on=14u tsleep_off=72u

* supplies and references
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
vref vref_src 0 0.4
rref vref_src vref 200
iref vdd ibias 2u

* digital pins through kit cells
vclk clk_src 0 pulse(0 {vdd} 1u 2n 2n {tref/2-2n} {tref})
xbclk clk_ref clk_src vdig 0 sg13g2_buf_1
* Icarus sees reset only on a falling edge, so rst_n starts high for 2 ns
vrst rst_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 0.5u 0 0.502u {vdd})
xbrst rst_n rst_src vdig 0 sg13g2_buf_1
vslp slp_src 0 pwl(0 0 {tsleep_on} 0 {tsleep_on+2n} {vdd} {tsleep_off} {vdd} {tsleep_off+2n} 0)
xbslp sleep slp_src vdig 0 sg13g2_buf_1
xbrezero rezero 0 vdig 0 sg13g2_buf_1
xbup up 0 vdig 0 sg13g2_buf_1
xbdn dn 0 vdig 0 sg13g2_buf_1
visel1 isel1_src 0 {floor(isel/2)*vdd}
visel0 isel0_src 0 {(isel-2*floor(isel/2))*vdd}
xbisel1 isel1 isel1_src vdig 0 sg13g2_buf_1
xbisel0 isel0 isel0_src vdig 0 sg13g2_buf_1
vrsel1 rsel1_src 0 {floor(rsel/2)*vdd}
vrsel0 rsel0_src 0 {(rsel-2*floor(rsel/2))*vdd}
xbrsel1 rsel1 rsel1_src vdig 0 sg13g2_buf_1
xbrsel0 rsel0 rsel0_src vdig 0 sg13g2_buf_1

* filter and oscillator input
xtop vdd 0 ibias vref up dn isel1 isel0 rsel1 rsel0 clk_ref rst_n sleep rezero vctrl ready lf_top
cosc vctrl 0 0.5p

* held nodes start at the held level
.ic v(vctrl)={vhold} v(xtop.xcore.tp)={vhold} v(xtop.xcore.xfilt.ci)={vhold} v(xtop.xcore.x)=0.4 v(xtop.xcore.n)=0.4 v(xtop.xcore.vout)=0.4

* TRACK begins at 94.75 us, so the run ends 50 ns after the enable read.
.tran 5n 103.8u 0 100n

.control
save vdd vctrl vref ready xtop.hold xtop.xcore.tp xtop.xcore.x xtop.xcore.n xtop.xcore.vout i(vdd)
run
let vth = v(vdd)[0] / 2

* phase edges: second hold entry, its end, and the next TRACK
meas tran thold when v(xtop.hold)=$&vth rise=1 td=10u
meas tran twake when v(xtop.hold)=$&vth fall=1 td=40u
meas tran ttrack when v(ready)=$&vth rise=1 td=$&twake
let tbefore = thold - 10n
let tend = twake - 10n
let tread = ttrack - 10n
let tfrozen = thold + 3u
let tenabled = ttrack + 9u

* step, droop and offsets
* t' settles through R_z for a few microseconds after hold entry, so its droop is read over the
* rest of HOLD and scaled to 50 us.
meas tran vt_hold find v(vctrl) at=$&tbefore
meas tran vt_read find v(vctrl) at=$&tread
meas tran vt_enabled find v(vctrl) at=$&tenabled
meas tran vtp_start find v(xtop.xcore.tp) at=$&tfrozen
meas tran vtp_end find v(xtop.xcore.tp) at=$&tend
meas tran vaz_end find v(xtop.xcore.n) at=$&tend
meas tran vx_end find v(xtop.xcore.x) at=$&tend
meas tran vx_track find v(xtop.xcore.x) at=$&tbefore
meas tran vref_track find v(vref) at=$&tbefore
meas tran vout_min min v(xtop.xcore.vout) from=$&tfrozen to=$&tend
meas tran vout_max max v(xtop.xcore.vout) from=$&tfrozen to=$&tend

* supply current of the IP in HOLD, bias reference included
meas tran ihold avg i(vdd) from=$&tfrozen to=$&twake

let step = 1000 * (vt_read - vt_hold)
let enable_step = 1000 * (vt_enabled - vt_read)
let droop = 1000 * (vtp_end - vtp_start) * 50u / (tend - tfrozen)
let offraw = 1000 * (vaz_end - vx_end)
let offres = 1000 * (vx_track - vref_track)
let idd_hold = -1e6 * ihold
echo "step_mv = $&step"
echo "droop_mv = $&droop"
echo "enable_step_mv = $&enable_step"
echo "offset_raw_mv = $&offraw"
echo "offset_residual_mv = $&offres"
echo "idd_hold_ua = $&idd_hold"
.endc
.end
