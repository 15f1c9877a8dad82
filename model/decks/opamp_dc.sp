op-amp input error against output level
* A source of level - vref from vout to n closes unity feedback at DC and places vout at the level.
.param vdd=1.2 reference=0.4

vdd vdd 0 {vdd}
iref vdd ibias 2u
vref vref 0 {reference}
xbias vdd 0 ibias iop ipp ncas pcas lf_bias
xamp vdd 0 vref n vout iop lf_opamp_core
xwout vout 0 cparasitic c=10f
vshift vout n 0

* AC copy for the gate capacitance of n
* A 1 TH inductor closes unity feedback at DC only, and a 1 F capacitor drives n at 10 kHz.
xbias_c vdd 0 ibias_c iop_c ipp_c ncas_c pcas_c lf_bias
icopy vdd ibias_c 2u
xamp_c vdd 0 vref n_c vout_c iop_c lf_opamp_core
xwout_c vout_c 0 cparasitic c=10f
lpath_c vout_c n_c 1e12
cdrive_c n_c drive_c 1
vdrive_c drive_c 0 dc 0 ac 1

.control
* sweep the output from vref to 0.8 V
dc vshift 0 0.4 0.1
let error_uv = (v(n) - v(vref)) * 1e6
let level = v(vout)
echo "levels = $&level"
echo "errors_uv = $&error_uv"

* capacitance into the inverting input
ac lin 1 10k 10k
let c_gate_ff = -imag(vdrive_c#branch) / (2 * pi * 1e4) * 1e15
echo "c_gate_ff = $&c_gate_ff"
.endc
.end
