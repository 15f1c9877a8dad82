* lf_sequencer_ams: sequencer RTL co-simulated on Icarus

.include sg13g2_stdcell.spice

.subckt lf_sequencer_ams vdd vss clk_ref rst_n sleep rezero hold sr_on pump_on ready

* Sample inputs at mid-supply
* One threshold for both levels keeps a slow clock edge from passing through
* the unknown state, which Icarus would take as an extra posedge.
ain [clk_ref rst_n sleep rezero] [clk_d rst_d sleep_d rezero_d] lf_seq_in
.model lf_seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Run the RTL
aseq [clk_d rst_d sleep_d rezero_d] [hold_n_d sr_on_d pump_on_d ready_d] lf_seq_rtl
* Verilator, not Icarus: with Icarus one wake run under full load stopped the co-simulation ahead of
* a time step that ngspice then rejected, and the same deck ran clean when repeated. ngspice steps
* a Verilator model itself, so a deck passes or fails the same way every time.
.model lf_seq_rtl d_cosim simulation="$ROOT/build/rtl/lf_sequencer_vl.so" delay=10p

* Drive analog levels
aout [hold_n_d sr_on_d pump_on_d ready_d] [hold_n_a sr_on_a pump_on_a ready_a] lf_seq_out
.model lf_seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* Buffer every output
* The RTL drives hold low-active and an inverter restores it. The bridges start low, so the operating
* point then sees HOLD, the reset state, with the op-amp in unity feedback.
xinv_hold    hold    hold_n_a  vdd vss sg13g2_inv_1
xbuf_sr_on   sr_on   sr_on_a   vdd vss sg13g2_buf_1
xbuf_pump_on pump_on pump_on_a vdd vss sg13g2_buf_1
xbuf_ready   ready   ready_a   vdd vss sg13g2_buf_1

.ends lf_sequencer_ams
