* lf_phases: ordered switch-gate drivers

.subckt lf_phases vdd vss hold sr_on pump_on az az_b sx sx_b st st_b sr sr_b byp byp_b pump_en

* Invert the inputs
xmn_hold_b hold_b hold vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum logic pull-down
xmp_hold_b hold_b hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for mobility
xmn_sr_on_b sr_on_b sr_on vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum logic pull-down
xmp_sr_on_b sr_on_b sr_on vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for mobility

* Open S_r on hold, close it on sr_on
xmn_sr_set_a sr_set hold vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum logic pull-down
xmn_sr_set_b sr_set sr_on_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum logic pull-down
xmp_sr_set_a sr_set_stack hold vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; series pair, twice the inverter PMOS
xmp_sr_set_b sr_set sr_on_b sr_set_stack vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; series pair, twice the inverter PMOS
xmn_sr_b sr_b sr_set vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives about 20 fF of switch gate and wire
xmp_sr_b sr_b sr_set vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the NMOS edge
xmn_sr sr sr_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives about 20 fF of switch gate and wire
xmp_sr sr sr_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the NMOS edge

* Delay S_r opening
* Every delay taps the loaded gate line itself, so the next switch waits for
* the edge that the switch really sees.
xmn_sr_delay_slow sr_slow sr vss vss sg13_lv_nmos w=0.15u l=13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long channel sets the falling ramp, about 19 ns at typical
xmp_sr_delay_slow sr_slow sr vdd vdd sg13_lv_pmos w=0.15u l=3u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long channel sets the rising ramp, about 20 ns at typical
xc_sr_delay sr_slow vss cap_cmim w=5u l=5u ; ramp capacitor, about 38 fF
xmn_sr_delay_sharp sr_late sr_slow vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum logic pull-down
xmp_sr_delay_sharp sr_late sr_slow vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for mobility

* Open S_t once S_r is open, close it once S_x is open
xmn_st_clear_a st_clear hold_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum logic pull-down
xmn_st_clear_b st_clear sr_late vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum logic pull-down
xmp_st_clear_a st_clear_stack hold_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; series pair, twice the inverter PMOS
xmp_st_clear_b st_clear sr_late st_clear_stack vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; series pair, twice the inverter PMOS
xmn_st_set_a st_set st_clear vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum logic pull-down
xmn_st_set_b st_set sx_late vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum logic pull-down
xmp_st_set_a st_set_stack st_clear vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; series pair, twice the inverter PMOS
xmp_st_set_b st_set sx_late st_set_stack vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; series pair, twice the inverter PMOS
xmn_st_b st_b st_set vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives about 20 fF of switch gate and wire
xmp_st_b st_b st_set vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the NMOS edge
xmn_st st st_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives about 20 fF of switch gate and wire
xmp_st st st_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the NMOS edge

* Delay S_t opening
xmn_st_delay_slow st_slow st vss vss sg13_lv_nmos w=0.15u l=13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long channel sets the falling ramp, about 19 ns at typical
xmp_st_delay_slow st_slow st vdd vdd sg13_lv_pmos w=0.15u l=3u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long channel sets the rising ramp, about 20 ns at typical
xc_st_delay st_slow vss cap_cmim w=5u l=5u ; ramp capacitor, about 38 fF
xmn_st_delay_sharp st_late st_slow vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum logic pull-down
xmp_st_delay_sharp st_late st_slow vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for mobility

* Close S_x once S_t is open, open it once S_az is open
xmn_sx_set_a sx_set hold_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum logic pull-down
xmn_sx_set_b sx_set st_late vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum logic pull-down
xmp_sx_set_a sx_set_stack hold_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; series pair, twice the inverter PMOS
xmp_sx_set_b sx_set st_late sx_set_stack vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; series pair, twice the inverter PMOS
xmn_sx_clear_a sx_clear sx_set vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum logic pull-down
xmn_sx_clear_b sx_clear az_late vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum logic pull-down
xmp_sx_clear_a sx_clear_stack sx_set vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; series pair, twice the inverter PMOS
xmp_sx_clear_b sx_clear az_late sx_clear_stack vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; series pair, twice the inverter PMOS
xmn_sx sx sx_clear vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives about 20 fF of switch gate and wire
xmp_sx sx sx_clear vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the NMOS edge
xmn_sx_b sx_b sx vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives about 20 fF of switch gate and wire
xmp_sx_b sx_b sx vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the NMOS edge

* Delay both S_x edges
xmn_sx_delay_slow sx_slow sx_b vss vss sg13_lv_nmos w=0.15u l=13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long channel sets the falling ramp, about 19 ns at typical
xmp_sx_delay_slow sx_slow sx_b vdd vdd sg13_lv_pmos w=0.15u l=3u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long channel sets the rising ramp, about 20 ns at typical
xc_sx_delay sx_slow vss cap_cmim w=5u l=5u ; ramp capacitor, about 38 fF
xmn_sx_delay_sharp sx_b_late sx_slow vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum logic pull-down
xmp_sx_delay_sharp sx_b_late sx_slow vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for mobility
xmn_sx_late sx_late sx_b_late vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum logic pull-down
xmp_sx_late sx_late sx_b_late vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for mobility

* Close S_az once S_x is closed, open it at once on wake
xmn_az_set_a az_set hold_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum logic pull-down
xmn_az_set_b az_set sx_b_late vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum logic pull-down
xmp_az_set_a az_set_stack hold_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; series pair, twice the inverter PMOS
xmp_az_set_b az_set sx_b_late az_set_stack vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; series pair, twice the inverter PMOS
xmn_az_b az_b az_set vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives about 20 fF of switch gate and wire
xmp_az_b az_b az_set vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the NMOS edge
xmn_az az az_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives about 20 fF of switch gate and wire
xmp_az az az_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the NMOS edge

* Delay S_az opening
xmn_az_delay_slow az_slow az vss vss sg13_lv_nmos w=0.15u l=13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long channel sets the falling ramp, about 19 ns at typical
xmp_az_delay_slow az_slow az vdd vdd sg13_lv_pmos w=0.15u l=3u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long channel sets the rising ramp, about 20 ns at typical
xc_az_delay az_slow vss cap_cmim w=5u l=5u ; ramp capacitor, about 38 fF
xmn_az_delay_sharp az_late az_slow vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum logic pull-down
xmp_az_delay_sharp az_late az_slow vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for mobility

* Close S_b while S_r is closed and the pump has been off for a while
* The delay on pump_b keeps S_b open when a reset moves hold, sr_on and pump_on together in TRACK,
* because S_r is still opening then. S_b opens at once when pump_on rises.
xmn_pump_delay_slow pump_slow pump_b vss vss sg13_lv_nmos w=0.15u l=13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long channel sets the falling ramp, about 19 ns at typical
xmp_pump_delay_slow pump_slow pump_b vdd vdd sg13_lv_pmos w=0.15u l=3u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long channel sets the rising ramp, about 20 ns at typical
xc_pump_delay pump_slow vss cap_cmim w=5u l=5u ; ramp capacitor, about 38 fF
xmn_pump_delay_sharp pump_b_late pump_slow vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum logic pull-down
xmp_pump_delay_sharp pump_b_late pump_slow vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for mobility
xmn_byp_clear_a byp_clear sr byp_clear_stack vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; series trio, three times the inverter NMOS
xmn_byp_clear_b byp_clear_stack pump_b byp_clear_stack2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; series trio, three times the inverter NMOS
xmn_byp_clear_c byp_clear_stack2 pump_b_late vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; series trio, three times the inverter NMOS
xmp_byp_clear_a byp_clear sr vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for mobility
xmp_byp_clear_b byp_clear pump_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for mobility
xmp_byp_clear_c byp_clear pump_b_late vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for mobility
xmn_byp byp byp_clear vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives about 20 fF of switch gate and wire
xmp_byp byp byp_clear vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the NMOS edge
xmn_byp_b byp_b byp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives about 20 fF of switch gate and wire
xmp_byp_b byp_b byp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the NMOS edge

* Delay S_b opening
xmn_byp_delay_slow byp_slow byp vss vss sg13_lv_nmos w=0.15u l=13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long channel sets the falling ramp, about 19 ns at typical
xmp_byp_delay_slow byp_slow byp vdd vdd sg13_lv_pmos w=0.15u l=3u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long channel sets the rising ramp, about 20 ns at typical
xc_byp_delay byp_slow vss cap_cmim w=5u l=5u ; ramp capacitor, about 38 fF
xmn_byp_delay_sharp byp_late byp_slow vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum logic pull-down
xmp_byp_delay_sharp byp_late byp_slow vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for mobility

* Enable the pump once S_b is open, disable it at once
xmn_pump_b pump_b pump_on vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum logic pull-down
xmp_pump_b pump_b pump_on vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for mobility
xmn_pump_set_a pump_set pump_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum logic pull-down
xmn_pump_set_b pump_set byp_late vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum logic pull-down
xmp_pump_set_a pump_set_stack pump_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; series pair, twice the inverter PMOS
xmp_pump_set_b pump_set byp_late pump_set_stack vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; series pair, twice the inverter PMOS
xmn_pump_en_b pump_en_b pump_set vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum logic pull-down
xmp_pump_en_b pump_en_b pump_set vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for mobility
xmn_pump_en pump_en pump_en_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives about 20 fF of switch gate and wire
xmp_pump_en pump_en pump_en_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the NMOS edge

.ends lf_phases
