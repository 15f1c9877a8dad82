* lf_top: auto-zeroed loop filter with its sequencer
.include lf_core.spice
.include ../benches/sequencer.spice

.subckt lf_top vdd vss ibias vref up dn isel1 isel0 rsel1 rsel0 clk_ref rst_n sleep rezero vctrl ready
xseq vdd vss clk_ref rst_n sleep rezero hold sr_on pump_on ready lf_sequencer_ams
xcore vdd vss ibias vref up dn isel1 isel0 rsel1 rsel0 hold sr_on pump_on vctrl lf_core

* estimated wire loads from the sequencer
xwhold hold vss cparasitic c=5f
xwsron sr_on vss cparasitic c=5f
xwpon pump_on vss cparasitic c=5f
.ends lf_top
