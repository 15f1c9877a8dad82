* lf_top: test stand-in
.include lf_core.spice
.include ../benches/sequencer.spice

.subckt lf_top vdd vss vref vctrl
xcore vdd vss vref n vctrl lf_core
.ends lf_top
