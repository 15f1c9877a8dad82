capacitance and leakage of the switch network
* Sources hold every node that the model treats as an island or a virtual ground. The AC runs read
* capacitance at 10 Hz, where R_z in series with C_I drops under 0.3% of its reactance.
.param vdd=1.2 vhold=0.6 reference=0.4

vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
iref vdd ibias 2u
vref vref_src 0 {reference}
rref vref_src vref 200
vrsel rsel 0 0
von on 0 {vdd}
voff off 0 0

* WAKE copy with the pump disabled: x, t, the C_I island and n each on a source
xbias vdd 0 ibias iop ipp ncas pcas lf_bias
xpump vdd 0 wx off off off off off ipp ncas pcas lf_pump
xaz_w vdd 0 wx wn wvout wt vref off off on off lf_autozero
xfilt_w vdd 0 wx wt wtp rsel rsel off on off on lf_filter
cosc_w wt 0 0.5p
xwx_w wx 0 cparasitic c=20f
xwn_w wn 0 cparasitic c=5f
xwt_w wt 0 cparasitic c=15f
vx_w wx 0 dc {reference} ac 1
vt_w wt 0 dc {vhold} ac 0
vtp_w wtp 0 dc {vhold} ac 0
vn_w wn 0 dc {reference} ac 0
vout_w wvout 0 {vhold}

* HOLD copy: x on vref, the op-amp output at vref, t and the island on sources
xaz_h vdd 0 hx hn hvout ht vref on on off on lf_autozero
xfilt_h vdd 0 hx ht htp rsel rsel off on off on lf_filter
cosc_h ht 0 0.5p
xwx_h hx 0 cparasitic c=20f
xwn_h hn 0 cparasitic c=5f
xwt_h ht 0 cparasitic c=15f
vx_h hx 0 dc {reference} ac 0
vt_h ht 0 dc {vhold} ac 0
vtp_h htp 0 dc {vhold} ac 0
vout_h hvout 0 {reference}

* relaxation copy with S_r and S_b closed, as in the second half of WAKE
xfilt_r vdd 0 rx rt rtp rsel rsel on off on off lf_filter
vx_r rx 0 {reference}
vt_r rt 0 {vhold}
itest_r 0 xfilt_r.ci 10n

.control
* leakage into the held islands and into x
op
let leak_t_pa = vt_h#branch * 1e12
let leak_tp_pa = vtp_h#branch * 1e12
let leak_x_pa = vx_w#branch * 1e12
echo "leak_t_pa = $&leak_t_pa"
echo "leak_tp_pa = $&leak_tp_pa"
echo "leak_x_pa = $&leak_x_pa"
let relax_kohm = (v(xfilt_r.ci) - v(rt)) / 10n / 1e3
echo "relax_kohm = $&relax_kohm"

* capacitance seen from x in WAKE
ac lin 1 10 10
let omega = 2 * pi * 10
let c_p_pf = imag(vt_w#branch) / omega * 1e12
let c_i_pf = imag(vtp_w#branch) / omega * 1e12
let c_az_pf = imag(vn_w#branch) / omega * 1e12
let c_x_pf = -imag(vx_w#branch) / omega * 1e12
echo "c_p_pf = $&c_p_pf"
echo "c_i_pf = $&c_i_pf"
echo "c_az_pf = $&c_az_pf"
echo "c_x_pf = $&c_x_pf"

* capacitance of t and of the island in HOLD
alter vx_w acmag = 0
alter vt_h acmag = 1
ac lin 1 10 10
let omega = 2 * pi * 10
let c_t_pf = -imag(vt_h#branch) / omega * 1e12
echo "c_t_pf = $&c_t_pf"
alter vt_h acmag = 0
alter vtp_h acmag = 1
ac lin 1 10 10
let omega = 2 * pi * 10
let c_tp_pf = -imag(vtp_h#branch) / omega * 1e12
echo "c_tp_pf = $&c_tp_pf"

* capacitance of n in WAKE, less the op-amp's gate
alter vtp_h acmag = 0
alter vn_w acmag = 1
ac lin 1 10 10
let omega = 2 * pi * 10
let c_n_pf = -imag(vn_w#branch) / omega * 1e12
echo "c_n_pf = $&c_n_pf"
.endc
.end
