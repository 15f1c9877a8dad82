op-amp input noise in HOLD
* The circuit is that of the model's noise deck: the op-amp in unity feedback through S_az, C_az to x on
* vref. The AC input is a source in series with inp, where the wake netlist places the seeded source,
* so that onoise over the gain is the density that reproduces the noise on n in HOLD.
* Keep the default sparse solver, because KLU gives wrong .noise results.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/lf_bias.spice
.include ../cells/lf_opamp_core.spice
.include ../cells/lf_autozero.spice
.param vdd=1.2 reference=0.4

* supply, bias and reference
vdd vdd 0 {vdd}
iref vdd ibias 2u
vref vref_src 0 {reference}
rref vref_src vref 200
von on 0 {vdd}
voff off 0 0

* op-amp with S_az and S_x closed, S_t open
xbias vdd 0 ibias iop ipp ncas pcas lf_bias
vin inp vref dc 0 ac 1
xamp vdd 0 inp n vout iop lf_opamp_core
xaz vdd 0 x n vout t vref on on off on lf_autozero
xwn n 0 cparasitic c=5f
xwout vout 0 cparasitic c=10f
vx x 0 {reference}
vt t 0 0.6

.control
noise v(n) vin dec 20 1 10g
setplot noise2
let noise_uv = onoise_total * 1e6
echo "noise_uv = $&noise_uv"

* write the density table: frequency, input density, gain to n, output density
setplot noise1
let gain = onoise_spectrum / inoise_spectrum
wrdata density.txt inoise_spectrum gain onoise_spectrum
echo "density written"
.endc
.end
