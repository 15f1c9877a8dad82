drift of the stored offset while tracking
* The operating point is set by DC-only paths in drift_measure. A 1 TH inductor from vout to n, through a
* source of vhold - 0.4 V, places vout and vctrl at vhold, and a source holds x at vref.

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
.param reference=0.4

* supplies and references
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
iref vdd ibias 2u
vref vref_src 0 {reference}
rref vref_src vref 200

* switch gates and selects in TRACK through kit cells
vhigh high_src 0 {vdd}
xbon on high_src vdig 0 sg13g2_buf_1
xboff off 0 vdig 0 sg13g2_buf_1

* blocks as in lf_core, S_t and S_r on, S_b off, pump enabled and idle
xbias vdd 0 ibias iop ipp ncas pcas lf_bias
xpump vdd 0 x off off off off on ipp ncas pcas lf_pump
xamp vdd 0 vref n vout iop lf_opamp_core
xaz vdd 0 x n vout vctrl vref off off on off lf_autozero
xfilt vdd 0 x vctrl tp off off on off off on lf_filter
cosc vctrl 0 0.5p

* estimated wire loads as in lf_core
xwx x 0 cparasitic c=20f
xwn n 0 cparasitic c=5f
xwout vout 0 cparasitic c=10f
xwt vctrl 0 cparasitic c=15f
xwref vref 0 cparasitic c=10f
xwiop iop 0 cparasitic c=10f

* hold n and x, read the leakage and C_az
.include drift_measure.spice

.end
