wake step of a test stand-in
.include sg13g2_stdcell.spice
.include ../cells/lf_top.spice
xtop vdd 0 vref vctrl lf_top
.tran 5n 103.8u 0 100n
.control
run
.endc
.end
