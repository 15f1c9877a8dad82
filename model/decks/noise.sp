noise on n in HOLD
* The op-amp sits in unity feedback through S_az with C_az to x on vref. The integrated noise on n is what
* S_az samples onto C_az at wake: its own kT/C and the op-amp's noise in the auto-zero bandwidth. It is an
* estimate, because .noise sees HOLD as a static circuit.
.param vdd=1.2 reference=0.4

vdd vdd 0 {vdd}
iref vdd ibias 2u
vref vref_src 0 dc {reference} ac 1
rref vref_src vref 200
von on 0 {vdd}
voff off 0 0

xbias vdd 0 ibias iop ipp ncas pcas lf_bias
xamp vdd 0 vref n vout iop lf_opamp_core
xaz vdd 0 x n vout t vref on on off on lf_autozero
xwn n 0 cparasitic c=5f
xwout vout 0 cparasitic c=10f
vx x 0 {reference}
vt t 0 0.6

.control
noise v(n) vref dec 20 1 10g
setplot noise2
let noise_uv = onoise_total * 1e6
echo "noise_uv = $&noise_uv"
.endc
.end
