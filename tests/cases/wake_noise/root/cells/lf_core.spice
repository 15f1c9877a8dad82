* lf_core: test stand-in
.include lf_opamp_core.spice

.subckt lf_core vdd vss vref n vout
xamp vdd vss vref n vout iop lf_opamp_core
rfb vout n 1k
.ends lf_core
