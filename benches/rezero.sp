re-zero passes of the auto-zeroed loop filter
* The operating point is taken in HOLD, with the op-amp in unity feedback, x, n and vout preset to
* vref and t, t' and the node of C_I to vhold by .ic, as in the wake testbench. Reset keeps HOLD
* for two cycles, rezero rises before the first clock edge, and the loop then tracks with up and dn
* low. After every 16 cycles of TRACK the sequencer passes through PUMP_OFF, two cycles of HOLD and
* WAKE with ready high. pump_on is probed inside lf_top, where it marks each pass.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/lf_top.spice
.param vdd=1.2 vhold=0.6 rsel=0 isel=0
.param tref=6.25u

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
xbslp sleep 0 vdig 0 sg13g2_buf_1
vrezero rezero_src 0 pwl(0 0 0.6u 0 0.602u {vdd})
xbrezero rezero rezero_src vdig 0 sg13g2_buf_1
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
vprobe_pump pump_on xtop.pump_on 0

* held nodes start at the held level
.ic v(vctrl)={vhold} v(xtop.xcore.tp)={vhold} v(xtop.xcore.xfilt.ci)={vhold} v(xtop.xcore.x)=0.4 v(xtop.xcore.n)=0.4 v(xtop.xcore.vout)=0.4

* TRACK begins on the fourth clock edge and each pass takes 20 cycles, so the third pass returns
* to TRACK on edge 63, at 394.75 us, and the run ends 50 ns later.
.tran 5n 394.8u 0 100n

* steps of the passes
.include rezero_measure.spice

.end
