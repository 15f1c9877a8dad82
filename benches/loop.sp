op-amp loop gain and phase margin with pump and filter
* The operating point is set by DC-only paths. A 1 TH inductor from vout to the inverting input, through
* a source of vctrl - 0.4 V, places vout at vctrl, and another ties x to vref.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/lf_bias.spice
.include ../cells/lf_pump.spice
.include ../cells/lf_opamp_core.spice
.include ../cells/lf_autozero.spice
.include ../cells/lf_filter.spice
.param vdd=1.2 vctrl=0.6 isel=0 rsel=0
.param reference=0.4 dc_path=1e12

* supplies and selects
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
visel1 isel1_src 0 {floor(isel/2)*vdd}
visel0 isel0_src 0 {(isel-2*floor(isel/2))*vdd}
xbisel1 isel1_pin isel1_src vdig 0 sg13g2_buf_1
xbisel0 isel0_pin isel0_src vdig 0 sg13g2_buf_1
vrsel1 rsel1_src 0 {floor(rsel/2)*vdd}
vrsel0 rsel0_src 0 {(rsel-2*floor(rsel/2))*vdd}
xbrsel1 rsel1_pin rsel1_src vdig 0 sg13g2_buf_1
xbrsel0 rsel0_pin rsel0_src vdig 0 sg13g2_buf_1

* TRACK copy, S_r and S_t on
iref_track vdd track_ibias 2u
vref_track track_vref_src 0 {reference}
rref_track track_vref_src track_vref 200
xbias_track vdd 0 track_ibias track_iop track_ipp track_ncas track_pcas lf_bias
xpump_track vdd 0 track_x 0 0 isel1_pin isel0_pin 0 track_ipp track_ncas track_pcas lf_pump
xamp_track vdd 0 track_vref track_ni track_vout track_iop lf_opamp_core
xaz_track vdd 0 track_x track_n track_vout track_t track_vref 0 0 vdd 0 lf_autozero
xfilt_track vdd 0 track_x track_t track_tp rsel1_pin rsel0_pin vdd 0 0 vdd lf_filter
cosc_track track_t 0 0.5p
xwx_track track_x 0 cparasitic c=20f
xwn_track track_n 0 cparasitic c=5f
xwout_track track_vout 0 cparasitic c=10f
xwt_track track_t 0 cparasitic c=15f

* TRACK operating point and probe
* The probe at the inverting input reads the loop gain by Tian's method, a voltage run and then a current run.
vshift_track track_vout track_shift {vctrl-reference}
lshift_track track_shift track_ni {dc_path}
lx_track track_x track_vref {dc_path}
vprobe_track track_ni track_n dc 0 ac 0
iprobe_track 0 track_n dc 0 ac 0

* WAKE copy, S_r off and C_p alone
iref_wake vdd wake_ibias 2u
vref_wake wake_vref_src 0 {reference}
rref_wake wake_vref_src wake_vref 200
xbias_wake vdd 0 wake_ibias wake_iop wake_ipp wake_ncas wake_pcas lf_bias
xpump_wake vdd 0 wake_x 0 0 isel1_pin isel0_pin 0 wake_ipp wake_ncas wake_pcas lf_pump
xamp_wake vdd 0 wake_vref wake_ni wake_vout wake_iop lf_opamp_core
xaz_wake vdd 0 wake_x wake_n wake_vout wake_t wake_vref 0 0 vdd 0 lf_autozero
xfilt_wake vdd 0 wake_x wake_t wake_tp rsel1_pin rsel0_pin 0 vdd 0 vdd lf_filter
cosc_wake wake_t 0 0.5p
xwx_wake wake_x 0 cparasitic c=20f
xwn_wake wake_n 0 cparasitic c=5f
xwout_wake wake_vout 0 cparasitic c=10f
xwt_wake wake_t 0 cparasitic c=15f

* WAKE operating point and probe
* t' has no DC path with S_r open, so a 1 TH path places it at t for the operating point only.
vshift_wake wake_vout wake_shift {vctrl-reference}
lshift_wake wake_shift wake_ni {dc_path}
lx_wake wake_x wake_vref {dc_path}
lhold_wake wake_tp wake_t {dc_path}
vprobe_wake wake_ni wake_n dc 0 ac 0
iprobe_wake 0 wake_n dc 0 ac 0

* settling copy, S_r and S_b on, R_z bypassed as in PUMP_OFF and late WAKE
iref_settle vdd settle_ibias 2u
vref_settle settle_vref_src 0 {reference}
rref_settle settle_vref_src settle_vref 200
xbias_settle vdd 0 settle_ibias settle_iop settle_ipp settle_ncas settle_pcas lf_bias
xpump_settle vdd 0 settle_x 0 0 isel1_pin isel0_pin 0 settle_ipp settle_ncas settle_pcas lf_pump
xamp_settle vdd 0 settle_vref settle_ni settle_vout settle_iop lf_opamp_core
xaz_settle vdd 0 settle_x settle_n settle_vout settle_t settle_vref 0 0 vdd 0 lf_autozero
xfilt_settle vdd 0 settle_x settle_t settle_tp rsel1_pin rsel0_pin vdd 0 vdd 0 lf_filter
cosc_settle settle_t 0 0.5p
xwx_settle settle_x 0 cparasitic c=20f
xwn_settle settle_n 0 cparasitic c=5f
xwout_settle settle_vout 0 cparasitic c=10f
xwt_settle settle_t 0 cparasitic c=15f

* settling operating point and probe
vshift_settle settle_vout settle_shift {vctrl-reference}
lshift_settle settle_shift settle_ni {dc_path}
lx_settle settle_x settle_vref {dc_path}
vprobe_settle settle_ni settle_n dc 0 ac 0
iprobe_settle 0 settle_n dc 0 ac 0

.control
save track_vout track_ni track_n track_vref track_vref_src wake_vout wake_ni wake_n settle_vout settle_ni settle_n vprobe_track#branch vprobe_wake#branch vprobe_settle#branch

* check the operating point
op
let vctrl_set = @vshift_track[dc] + v(track_vref_src)
let error_track = abs(v(track_vout) - vctrl_set)
let error_wake = abs(v(wake_vout) - vctrl_set)
let error_settle = abs(v(settle_vout) - vctrl_set)
echo "vout_op = $&v(track_vout)"
echo "vout_op_wake = $&v(wake_vout)"
echo "vout_op_settle = $&v(settle_vout)"
set misplaced = 0
if error_track > 0.01 | error_wake > 0.01 | error_settle > 0.01
  set misplaced = 1
end

* voltage run
echo "voltage injection run"
alter vprobe_track acmag = 1
alter vprobe_wake acmag = 1
alter vprobe_settle acmag = 1
ac dec 20 1 100meg
let gain = v(track_vout) / (v(track_vref) - v(track_ni))
let tv_track = -v(track_n) / v(track_ni)
let tv_wake = -v(wake_n) / v(wake_ni)
let tv_settle = -v(settle_n) / v(settle_ni)

* current run
echo "current injection run"
alter vprobe_track acmag = 0
alter vprobe_wake acmag = 0
alter vprobe_settle acmag = 0
alter iprobe_track acmag = 1
alter iprobe_wake acmag = 1
alter iprobe_settle acmag = 1
ac dec 20 1 100meg
let forward_track = -i(vprobe_track)
let forward_wake = -i(vprobe_wake)
let forward_settle = -i(vprobe_settle)
let ti_track = (1 - forward_track) / forward_track
let ti_wake = (1 - forward_wake) / forward_wake
let ti_settle = (1 - forward_settle) / forward_settle
let tv_track = ac1.tv_track
let tv_wake = ac1.tv_wake
let tv_settle = ac1.tv_settle
let loop_track = (tv_track * ti_track - 1) / (tv_track + ti_track + 2)
let loop_wake = (tv_wake * ti_wake - 1) / (tv_wake + ti_wake + 2)
let loop_settle = (tv_settle * ti_settle - 1) / (tv_settle + ti_settle + 2)
let mag_track = db(loop_track)
let mag_wake = db(loop_wake)
let mag_settle = db(loop_settle)

* Use the principal phase, because the 1 TH paths resonate with the input node near 10 Hz and
* break the unwrapping of cph there.
let phase_track = 180 / pi * ph(loop_track)
let phase_wake = 180 / pi * ph(loop_wake)
let phase_settle = 180 / pi * ph(loop_settle)

* read crossover and margin
meas ac cross_track when mag_track=0 fall=last
meas ac cross_wake when mag_wake=0 fall=last
meas ac cross_settle when mag_settle=0 fall=last
meas ac phase_at_track find phase_track at=cross_track
meas ac phase_at_wake find phase_wake at=cross_wake
meas ac phase_at_settle find phase_settle at=cross_settle
let gain_db = db(ac1.gain[0])
let pm_track = 180 + phase_at_track
let pm_wake = 180 + phase_at_wake
let pm_settle = 180 + phase_at_settle
if pm_track > 180
  let pm_track = pm_track - 360
end
if pm_wake > 180
  let pm_wake = pm_wake - 360
end
if pm_settle > 180
  let pm_settle = pm_settle - 360
end

* report, failing every figure when vout is off vctrl
if $misplaced = 1
  echo "vout is not at vctrl: the operating point is void"
  let gain_db = 0
  let pm_track = 0
  let pm_wake = 0
  let pm_settle = 0
end
let cross_track_mhz = cross_track / 1e6
let cross_wake_mhz = cross_wake / 1e6
let cross_settle_mhz = cross_settle / 1e6
echo "crossover_track_mhz = $&cross_track_mhz"
echo "crossover_wake_mhz = $&cross_wake_mhz"
echo "crossover_settle_mhz = $&cross_settle_mhz"
echo "gain_db = $&gain_db"
echo "pm_deg = $&pm_track"
echo "pm_deg = $&pm_wake"
echo "pm_deg = $&pm_settle"
.endc
.end
