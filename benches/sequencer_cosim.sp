* lf_sequencer_ams: co-simulated sequencer driving lf_phases

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
* The kit cells come in with the sequencer model
.include sequencer.spice
.include ../cells/lf_phases.spice

vsupply vdd 0 {vdd}

* Reference clock and controls through kit buffers
* rst_n starts high for 2 ns because Icarus resets only on a falling edge,
* and a level that is low from t = 0 gives it none.
vclk clk_src 0 pulse(0 {vdd} 1u 1n 1n 3.124u 6.25u)
vrst rst_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 8u 0 8.001u {vdd})
vsleep sleep_src 0 pwl(0 0 36u 0 36.001u {vdd} 60u {vdd} 60.001u 0)
xbuf_clk clk_ref clk_src vdd 0 sg13g2_buf_1
xbuf_rst rst_n rst_src vdd 0 sg13g2_buf_1
xbuf_sleep sleep sleep_src vdd 0 sg13g2_buf_1
xbuf_rezero rezero 0 vdd 0 sg13g2_buf_1

* Sequencer and switch drivers
xsequencer vdd 0 clk_ref rst_n sleep rezero hold sr_on pump_on ready lf_sequencer_ams
xphases vdd 0 hold sr_on pump_on az az_b sx sx_b st st_b sr sr_b byp byp_b pump_en lf_phases
cload_az az 0 20f
cload_az_b az_b 0 20f
cload_sx sx 0 20f
cload_sx_b sx_b 0 20f
cload_st st 0 20f
cload_st_b st_b 0 20f
cload_sr sr 0 20f
cload_sr_b sr_b 0 20f
cload_pump pump_en 0 20f

.tran 10n 85u
.save v(hold) v(ready) v(az) v(st) v(sr) v(pump_en)

* Reset into HOLD and the first wake
.meas tran hold_at_reset_v find v(hold) at=1u
.meas tran az_at_reset_v find v(az) at=1u
.meas tran t_first_wake when v(hold)='vdd/2' fall=1
.meas tran t_first_sr when v(sr)='vdd/2' rise=1
.meas tran t_first_track when v(ready)='vdd/2' rise=1

* Sleep and wake
.meas tran t_pump_gate when v(pump_en)='vdd/2' fall=1
.meas tran t_pump_off when v(ready)='vdd/2' fall=1
.meas tran t_hold when v(hold)='vdd/2' rise=1
.meas tran t_st_open when v(st)='vdd/2' fall=1
.meas tran t_az_close when v(az)='vdd/2' rise=1
.meas tran t_wake when v(hold)='vdd/2' fall=2
.meas tran t_sr_close when v(sr)='vdd/2' rise=2
.meas tran t_track when v(ready)='vdd/2' rise=2
.meas tran t_pump_on when v(pump_en)='vdd/2' rise=2

* Phase change times in microseconds
.meas tran first_wake_us param='t_first_wake * 1e6'
.meas tran first_sr_close_us param='t_first_sr * 1e6'
.meas tran first_track_us param='t_first_track * 1e6'
.meas tran pump_gate_us param='t_pump_gate * 1e6'
.meas tran pump_off_us param='t_pump_off * 1e6'
.meas tran hold_us param='t_hold * 1e6'
.meas tran st_open_us param='t_st_open * 1e6'
.meas tran az_close_us param='t_az_close * 1e6'
.meas tran wake_us param='t_wake * 1e6'
.meas tran sr_close_us param='t_sr_close * 1e6'
.meas tran track_us param='t_track * 1e6'
.meas tran pump_on_us param='t_pump_on * 1e6'

.end
