op-amp phase margin in auto-zero
* The op-amp sets its own operating point through S_az. The held nodes t and t' have no DC path, so
* 1 TH inductors tie them to the held level.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/lf_bias.spice
.include ../cells/lf_pump.spice
.include ../cells/lf_opamp_core.spice
.include ../cells/lf_autozero.spice
.include ../cells/lf_filter.spice
.param vdd=1.2 vhold=0.6
.param reference=0.4 dc_path=1e12

* supplies, references, selects
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
iref vdd ibias 2u
vref vref_src 0 {reference}
rref vref_src vref 200
vsel sel_src 0 0
xbisel1 isel1_pin sel_src vdig 0 sg13g2_buf_1
xbisel0 isel0_pin sel_src vdig 0 sg13g2_buf_1
xbrsel1 rsel1_pin sel_src vdig 0 sg13g2_buf_1
xbrsel0 rsel0_pin sel_src vdig 0 sg13g2_buf_1

* blocks in HOLD, S_az and S_x on, S_t and S_r off
xbias vdd 0 ibias iop ipp ncas pcas lf_bias
xpump vdd 0 x 0 0 isel1_pin isel0_pin 0 ipp ncas pcas lf_pump
xamp vdd 0 vref ni vout iop lf_opamp_core
xaz vdd 0 x n vout t vref vdd vdd 0 vdd lf_autozero
xfilt vdd 0 x t tp rsel1_pin rsel0_pin 0 vdd 0 vdd lf_filter
cosc t 0 0.5p
xwx x 0 cparasitic c=20f
xwn n 0 cparasitic c=5f
xwout vout 0 cparasitic c=10f
xwt t 0 cparasitic c=15f

* held level and probe
* The probe at the inverting input reads the loop gain by Tian's method, a voltage run and then a current run.
vhold hold_src 0 {vhold}
lt hold_src t {dc_path}
ltp hold_src tp {dc_path}
vprobe ni n dc 0 ac 0
iprobe 0 n dc 0 ac 0

.control
save vout ni n vprobe#branch

* check the operating point
op
echo "vout_op = $&v(vout)"

* voltage run
echo "voltage injection run"
alter vprobe acmag = 1
ac dec 20 1 1g
let tv = -v(n) / v(ni)

* current run
echo "current injection run"
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1 1g
let forward = -i(vprobe)
let ti = (1 - forward) / forward
let tv = ac1.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let mag = db(loop)
let phase = 180 / pi * ph(loop)

* read crossover and margin
meas ac crossover when mag=0 fall=last
meas ac phase_at find phase at=crossover
let crossover_mhz = crossover / 1e6
let pm = 180 + phase_at
if pm > 180
  let pm = pm - 360
end
echo "crossover_mhz = $&crossover_mhz"
echo "pm_deg = $&pm"
.endc
.end
