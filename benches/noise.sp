op-amp input noise in TRACK
* The operating point is set as in the loop bench. A 1 TH inductor from vout to the inverting input,
* through a source of vctrl - 0.4 V, places vout at vctrl, and another ties x to vref.
* The figure is an estimate, because the circuit is clocked and .noise sees TRACK alone.
* Keep the default sparse solver, because KLU gives wrong .noise results.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/lf_bias.spice
.include ../cells/lf_pump.spice
.include ../cells/lf_opamp_core.spice
.include ../cells/lf_autozero.spice
.include ../cells/lf_filter.spice
.param vdd=1.2 vctrl=0.6
.param reference=0.4 dc_path=1e12

* supplies, references, selects
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
iref vdd ibias 2u
vref vref_src 0 dc {reference} ac 1
rref vref_src vref 200
vsel sel_src 0 0
xbisel1 isel1_pin sel_src vdig 0 sg13g2_buf_1
xbisel0 isel0_pin sel_src vdig 0 sg13g2_buf_1
xbrsel1 rsel1_pin sel_src vdig 0 sg13g2_buf_1
xbrsel0 rsel0_pin sel_src vdig 0 sg13g2_buf_1

* blocks in TRACK, S_r and S_t on
xbias vdd 0 ibias iop ipp ncas pcas lf_bias
xpump vdd 0 x 0 0 isel1_pin isel0_pin 0 ipp ncas pcas lf_pump
xamp vdd 0 vref n vout iop lf_opamp_core
xaz vdd 0 x n vout t vref 0 0 vdd 0 lf_autozero
xfilt vdd 0 x t tp rsel1_pin rsel0_pin vdd 0 0 vdd lf_filter
cosc t 0 0.5p
xwx x 0 cparasitic c=20f
xwn n 0 cparasitic c=5f
xwout vout 0 cparasitic c=10f
xwt t 0 cparasitic c=15f

* operating point
vshift vout shift {vctrl-reference}
lshift shift n {dc_path}
lx x vref {dc_path}

.control
* check the operating point
op
echo "vout_op = $&v(vout)"
set misplaced = 0
if abs(v(vout) - @vshift[dc] - v(vref_src)) > 0.01
  set misplaced = 1
end

* refer the noise to vref at 1 MHz
echo "noise run"
noise v(vout) vref lin 1 1meg 1meg 1
setplot noise1
let gain = onoise_spectrum / inoise_spectrum
let vn = inoise_spectrum * 1e9
let zero_resistor = sqrt(noise1.onoise_n.xfilt.xrz1.nr1^2 + noise1.onoise_n.xfilt.xrz2.nr1^2 + noise1.onoise_n.xfilt.xrz3.nr1^2 + noise1.onoise_n.xfilt.xrz4.nr1^2) / gain * 1e9
echo "rz_noise_nv = $&zero_resistor"

* fail the figure when rppd is silent or vout is off vctrl
if zero_resistor <= 0
  echo "the rppd zero resistor makes no noise: the estimate is void"
  let vn = 1e3
end
if $misplaced = 1
  echo "vout is not at vctrl: the operating point is void"
  let vn = 1e3
end
echo "vn_1mhz_nv = $&vn"
.endc
.end
