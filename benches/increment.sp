control-voltage increment per known UP and DN sequence
* Two copies of the filter track side by side under one sequencer, because an Icarus co-simulation
* runs once per ngspice process. One copy gets eight UP pulses from 0.45 V, the other eight DN pulses
* from 0.75 V, one a reference cycle, each of 0.4 pC at the selected current, with rsel = isel. The
* change is read twelve R_z C_p after the last pulse and compared with 8 I t / C. Here t is the pulse
* width at the pump pin and C the feedback capacitance of a third copy of lf_filter, from the charge
* that a 0.1 V step between its x and t draws in the same run. The operating point is taken in HOLD,
* with x, n and vout preset to vref and the held nodes to their start levels by .ic.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/lf_core.spice
.include sequencer.spice
.param vdd=1.2 isel=0
.param tref=6.25u tfirst=34.4u
.param tpulse={0.4p/(isel >= 2 ? 1u : 4u*(1+3*isel))}
* last pulse plus twelve R_z C_p at the selected R_z
.param tread={tfirst+7*tref+12*2p*(isel >= 2 ? 2.6meg : 1.3meg/(1+isel))}

* supplies and references
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
vref vref_src 0 0.4
rref vref_src vref 200
iref1 vdd ibias1 2u
iref2 vdd ibias2 2u

* clock, reset, selects
vclk clk_src 0 pulse(0 {vdd} 1u 2n 2n {tref/2-2n} {tref})
xbclk clk_ref clk_src vdig 0 sg13g2_buf_1
xseq vdd 0 clk_ref rst_n sleep rezero hold sr_on pump_on ready lf_sequencer_ams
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

* eight pulses, away from the clock edges
vpulse pulse_src 0 pulse(0 {vdd} {tfirst} 1n 1n {tpulse} {tref} 8)
xbup up1 pulse_src vdig 0 sg13g2_buf_1
xbdn dn2 pulse_src vdig 0 sg13g2_buf_1
xbidle1 dn1 0 vdig 0 sg13g2_buf_1
xbidle2 up2 0 vdig 0 sg13g2_buf_1

* UP copy from 0.45 V, DN copy from 0.75 V
xup vdd 0 ibias1 vref up1 dn1 isel1_pin isel0_pin rsel1_pin rsel0_pin hold sr_on pump_on vctrl1 lf_core
xdn vdd 0 ibias2 vref up2 dn2 isel1_pin isel0_pin rsel1_pin rsel0_pin hold sr_on pump_on vctrl2 lf_core
cosc1 vctrl1 0 0.5p
cosc2 vctrl2 0 0.5p
.ic v(vctrl1)=0.45 v(xup.tp)=0.45 v(xup.xfilt.ci)=0.45 v(xup.x)=0.4 v(xup.n)=0.4 v(xup.vout)=0.4
.ic v(vctrl2)=0.75 v(xdn.tp)=0.75 v(xdn.xfilt.ci)=0.75 v(xdn.x)=0.4 v(xdn.n)=0.4 v(xdn.vout)=0.4

* feedback capacitance copy, S_r and S_b closed and R_z at its shortest, so that C_I charges with a time constant of about 4 us
* Its switch gates run from the bench supply, so that its step current carries nothing of the IP.
vcx cx 0 0.4
vct ct 0 pwl(0 0.5 1u 0.5 1.01u 0.6)
xfc vdig 0 cx ct ctp 0 vdig vdig 0 vdig 0 lf_filter

* Use KLU, because the default solver finds no operating point for this deck at fs.
.option klu

.tran 5n {tread+1u} 0 20n

.control
save vdig vctrl1 vctrl2 up1 dn2 isel1_pin isel0_pin rsel1_pin rsel0_pin xup.x xdn.x xup.vout xdn.vout i(vct)
run
let vth = v(vdig)[0] / 2
let low = v(isel1_pin)[0] gt vth
let selected = v(isel0_pin)[0] gt vth
let current = 1e-6 * low + 4e-6 * (1 + 3 * selected) * (1 - low)
let long = v(rsel1_pin)[0] gt vth
let short = v(rsel0_pin)[0] gt vth
let rzc = 2e-12 * (2.6e6 * long + 1.3e6 / (1 + short) * (1 - long))

* feedback capacitance from the step charge
* The charge is read 40 us after the step at every isel, ten time constants of the C_I branch. The
* junction leakage of the copy moves at the step, so the mean of the leakage before the step and at the
* read is taken off. A read as late as the increment's, 140 us at isel = 2, let that move pass for a
* settling tail and gave 2% more C_F at 85 C on the fast corner.
let tend = 41u
meas tran ibase find i(vct) at=0.9u
meas tran qstep integ i(vct) from=1u to=$&tend
meas tran iend find i(vct) at=$&tend
let cfb = -(qstep - (ibase + iend) / 2 * (tend - 1u)) / 0.1

* pulse width at the pump pins
meas tran tw_up trig v(up1) val=$&vth rise=1 targ v(up1) val=$&vth fall=1
meas tran tw_dn trig v(dn2) val=$&vth rise=1 targ v(dn2) val=$&vth fall=1
meas tran tfirst when v(up1)=$&vth rise=1
meas tran tlast when v(up1)=$&vth fall=8
let tbefore = tfirst - 200n
let tafter = tlast + 12 * rzc

* rise and fall against 8 I t / C
meas tran vup0 find v(vctrl1) at=$&tbefore
meas tran vup1 find v(vctrl1) at=$&tafter
meas tran vdn0 find v(vctrl2) at=$&tbefore
meas tran vdn1 find v(vctrl2) at=$&tafter
let expect_up = 8 * current * tw_up / cfb
let expect_dn = 8 * current * tw_dn / cfb
let err_up = 100 * ((vup1 - vup0) / expect_up - 1)
let err_dn = 100 * ((vdn0 - vdn1) / expect_dn - 1)

* summing node and output extremes while pulsing
meas tran xup_min min v(xup.x) from=$&tbefore to=$&tafter
meas tran xup_max max v(xup.x) from=$&tbefore to=$&tafter
meas tran xdn_min min v(xdn.x) from=$&tbefore to=$&tafter
meas tran xdn_max max v(xdn.x) from=$&tbefore to=$&tafter
meas tran voutup_max max v(xup.vout) from=$&tbefore to=$&tafter
meas tran voutdn_min min v(xdn.vout) from=$&tbefore to=$&tafter

* out of the pump's compliance the increment is void
if xup_min < 0.3 or xup_max > 0.5
  echo "x of the UP copy left 0.30 to 0.50 V"
  let err_up = 1000
end
if xdn_min < 0.3 or xdn_max > 0.5
  echo "x of the DN copy left 0.30 to 0.50 V"
  let err_dn = 1000
end
let cfb_pf = cfb * 1e12
let rise_mv = 1000 * (vup1 - vup0)
let fall_mv = 1000 * (vdn0 - vdn1)
echo "cfb_pf = $&cfb_pf"
echo "rise_mv = $&rise_mv"
echo "fall_mv = $&fall_mv"
echo "error_up_pct = $&err_up"
echo "error_down_pct = $&err_dn"
.endc
.end
