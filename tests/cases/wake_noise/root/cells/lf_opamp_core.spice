* lf_opamp_core: test stand-in
.subckt lf_opamp_core vdd vss inp inn out iop
rload out vss 1k
.ends lf_opamp_core
