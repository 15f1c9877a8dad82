* lf_phases: switch edge order and idle current

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include ../cells/lf_phases.spice

* Supplies
* The input buffers run from their own supply so that idle_na is the cell alone.
vcell vdd 0 {vdd}
vdrive vdd_drive 0 {vdd}

* Sequencer levels through kit buffers
* TRACK until 1 us, PUMP_OFF, HOLD from 2 us with sr_on low at 3 us,
* WAKE from 5 us with sr_on high at 6 us, TRACK from 7 us, and at 8 us a reset
* that moves all three inputs together.
vhold hold_src 0 pwl(0 0 2u 0 2.0001u {vdd} 5u {vdd} 5.0001u 0 8u 0 8.0001u {vdd})
vsr sr_on_src 0 pwl(0 {vdd} 3u {vdd} 3.0001u 0 6u 0 6.0001u {vdd} 8u {vdd} 8.0001u 0)
vpump pump_on_src 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0 7u 0 7.0001u {vdd} 8u {vdd} 8.0001u 0)
xbuf_hold hold hold_src vdd_drive 0 sg13g2_buf_1
xbuf_sr sr_on sr_on_src vdd_drive 0 sg13g2_buf_1
xbuf_pump pump_on pump_on_src vdd_drive 0 sg13g2_buf_1

* Cell under test with switch gate loads
xphases vdd 0 hold sr_on pump_on az az_b sx sx_b st st_b sr sr_b byp byp_b pump_en lf_phases
cload_az az 0 20f
cload_az_b az_b 0 20f
cload_sx sx 0 20f
cload_sx_b sx_b 0 20f
cload_st st 0 20f
cload_st_b st_b 0 20f
cload_sr sr 0 20f
cload_sr_b sr_b 0 20f
cload_byp byp 0 20f
cload_byp_b byp_b 0 20f
cload_pump pump_en 0 20f

.tran 2n 8.5u
.save v(az) v(az_b) v(sx) v(sx_b) v(st) v(st_b) v(sr) v(sr_b) v(byp) v(byp_b) v(pump_en) i(vcell)

* Entry edges
.meas tran sr_off when v(sr)='vdd/2' fall=1 td=1.5u
.meas tran sr_b_off when v(sr_b)='vdd/2' rise=1 td=1.5u
.meas tran st_off when v(st)='vdd/2' fall=1 td=1.5u
.meas tran st_b_off when v(st_b)='vdd/2' rise=1 td=1.5u
.meas tran sx_on when v(sx)='vdd/2' rise=1 td=1.5u
.meas tran sx_b_on when v(sx_b)='vdd/2' fall=1 td=1.5u
.meas tran az_on when v(az)='vdd/2' rise=1 td=1.5u
.meas tran az_b_on when v(az_b)='vdd/2' fall=1 td=1.5u

* Wake edges
.meas tran az_off when v(az)='vdd/2' fall=1 td=4.5u
.meas tran az_b_off when v(az_b)='vdd/2' rise=1 td=4.5u
.meas tran sx_off when v(sx)='vdd/2' fall=1 td=4.5u
.meas tran sx_b_off when v(sx_b)='vdd/2' rise=1 td=4.5u
.meas tran st_on when v(st)='vdd/2' rise=1 td=4.5u
.meas tran st_b_on when v(st_b)='vdd/2' fall=1 td=4.5u
.meas tran sr_on_edge when v(sr)='vdd/2' rise=1 td=5.5u
.meas tran pump_off when v(pump_en)='vdd/2' fall=1
.meas tran byp_off when v(byp)='vdd/2' fall=1 td=6.5u
.meas tran byp_b_off when v(byp_b)='vdd/2' rise=1 td=6.5u
.meas tran pump_on_edge when v(pump_en)='vdd/2' rise=1 td=6.5u

* Gaps from the last edge of one switch to the first edge of the next
.meas tran gap_entry_rt_ns param='(min(st_off, st_b_off) - max(sr_off, sr_b_off)) * 1e9'
.meas tran gap_entry_tx_ns param='(min(sx_on, sx_b_on) - max(st_off, st_b_off)) * 1e9'
.meas tran gap_entry_xaz_ns param='(min(az_on, az_b_on) - max(sx_on, sx_b_on)) * 1e9'
.meas tran gap_wake_azx_ns param='(min(sx_off, sx_b_off) - max(az_off, az_b_off)) * 1e9'
.meas tran gap_wake_xt_ns param='(min(st_on, st_b_on) - max(sx_off, sx_b_off)) * 1e9'
.meas tran gap_track_bp_ns param='(pump_on_edge - max(byp_off, byp_b_off)) * 1e9'
.meas tran gap_min_ns param='min(min(min(gap_entry_rt_ns, gap_entry_tx_ns), min(gap_entry_xaz_ns, gap_wake_azx_ns)), min(gap_wake_xt_ns, gap_track_bp_ns))'

* S_b must stay open through a reset in TRACK
.meas tran reset_bypass_v max v(byp) from=7.99u to=8.3u

* Idle current in HOLD and in TRACK
.meas tran hold_current avg i(vcell) from=3.5u to=4.5u
.meas tran track_current avg i(vcell) from=7.5u to=7.95u
.meas tran idle_na param='max(-hold_current, -track_current) * 1e9'

.end
