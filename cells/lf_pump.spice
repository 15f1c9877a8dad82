* lf_pump: source-switched cascode charge pump

.subckt lf_pump vdd vss out up dn isel pump_en ibias ipp ncas pcas

* Every source is a 2 uA finger of one size for its type, each its own instance, and the sink fingers
* mirror the ibias diode of lf_bias directly. A unit leg is two fingers, the isel leg six.
* Between pulses every inner node of a leg sits at a defined level, so that each pulse of a train starts
* alike. The mid node is parked on out, so the charge that a pulse takes from it returns to out. A sink
* tail rests on its mid node, because the sink source only stays off with no Vds across it. A source
* tail rests on vss, where the PMOS source is far off and its junction and gate leakage stays out of out.

* source reference, drained 16 uA by ipp
* Eight fingers against eight npp fingers in lf_bias, so that the crossing from NMOS to PMOS adds about
* a third of the spread of one finger.
xsource_ref_cascode ipp pcas source_ref_mid vdd sg13_lv_pmos w=1.05u l=0.5u as=0.1785p ad=0.357p ps=1.39u pd=2.78u m=8 ; gm/ID 11.6 at 0.5 um, the least gate and drain at out
xsource_ref_source1 source_ref_mid ipp source_ref_tail vdd sg13_lv_pmos w=1.37u l=2u as=0.4658p ad=0.2329p ps=3.42u pd=1.71u ; gm/ID 7.4, a high overdrive matches well in little area
xsource_ref_source2 source_ref_mid ipp source_ref_tail vdd sg13_lv_pmos w=1.37u l=2u as=0.4658p ad=0.2329p ps=3.42u pd=1.71u
xsource_ref_source3 source_ref_mid ipp source_ref_tail vdd sg13_lv_pmos w=1.37u l=2u as=0.4658p ad=0.2329p ps=3.42u pd=1.71u
xsource_ref_source4 source_ref_mid ipp source_ref_tail vdd sg13_lv_pmos w=1.37u l=2u as=0.4658p ad=0.2329p ps=3.42u pd=1.71u
xsource_ref_source5 source_ref_mid ipp source_ref_tail vdd sg13_lv_pmos w=1.37u l=2u as=0.4658p ad=0.2329p ps=3.42u pd=1.71u
xsource_ref_source6 source_ref_mid ipp source_ref_tail vdd sg13_lv_pmos w=1.37u l=2u as=0.4658p ad=0.2329p ps=3.42u pd=1.71u
xsource_ref_source7 source_ref_mid ipp source_ref_tail vdd sg13_lv_pmos w=1.37u l=2u as=0.4658p ad=0.2329p ps=3.42u pd=1.71u
xsource_ref_source8 source_ref_mid ipp source_ref_tail vdd sg13_lv_pmos w=1.37u l=2u as=0.4658p ad=0.2329p ps=3.42u pd=1.71u
xsource_ref_switch source_ref_tail vss source_ref_foot vdd sg13_lv_pmos w=0.72u l=0.13u as=0.2448p ad=0.2448p ps=2.12u pd=2.12u m=8 ; replica of the leg switch pair
xsource_ref_foot source_ref_foot vss vdd vdd sg13_lv_pmos w=0.72u l=0.13u as=0.2448p ad=0.2448p ps=2.12u pd=2.12u m=8

* sink unit leg, 4 uA
xsink_unit_cascode out ncas sink_unit_mid vss sg13_lv_nmos w=2.76u l=1u as=0.4692p ad=0.9384p ps=3.1u pd=6.2u m=2 ; gm/ID 19.5 for the stack at 0.30 V, 1 um so that its channel charge barely moves ncas
xsink_unit_source1 sink_unit_mid ibias sink_unit_tail vss sg13_lv_nmos w=1.29u l=2u as=0.2193p ad=0.2193p ps=1.63u pd=1.63u ; gm/ID 12 for headroom, small because its channel charge ends in out at every pulse
xsink_unit_source2 sink_unit_mid ibias sink_unit_tail vss sg13_lv_nmos w=1.29u l=2u as=0.2193p ad=0.2193p ps=1.63u pd=1.63u
xsink_unit_switch sink_unit_tail up_unit sink_unit_foot vss sg13_lv_nmos w=0.44u l=0.13u as=0.1496p ad=0.0748p ps=1.56u pd=0.78u m=2 ; minimum length, the channel charge it leaves on the tail reaches out
xsink_unit_foot sink_unit_foot up_unit vss vss sg13_lv_nmos w=0.44u l=0.13u as=0.1496p ad=0.1496p ps=1.56u pd=1.56u m=2 ; 8 mV a half
xsink_unit_foot_park sink_unit_foot up_unit vdd vdd sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; reverse-biases the upper half, so no switch leakage reaches the tail
xsink_unit_rest sink_unit_tail up_unit_b sink_unit_mid vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; no DC current
xsink_unit_park sink_unit_mid up_unit_b out vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; no DC current

* sink isel leg, 12 uA
xsink_leg_cascode out ncas sink_leg_mid vss sg13_lv_nmos w=2.76u l=1u as=0.4692p ad=0.9384p ps=3.1u pd=6.2u m=6 ; one finger of the unit cascode per source
xsink_leg_source1 sink_leg_mid ibias sink_leg_tail vss sg13_lv_nmos w=1.29u l=2u as=0.2193p ad=0.2193p ps=1.63u pd=1.63u ; unit finger
xsink_leg_source2 sink_leg_mid ibias sink_leg_tail vss sg13_lv_nmos w=1.29u l=2u as=0.2193p ad=0.2193p ps=1.63u pd=1.63u
xsink_leg_source3 sink_leg_mid ibias sink_leg_tail vss sg13_lv_nmos w=1.29u l=2u as=0.2193p ad=0.2193p ps=1.63u pd=1.63u
xsink_leg_source4 sink_leg_mid ibias sink_leg_tail vss sg13_lv_nmos w=1.29u l=2u as=0.2193p ad=0.2193p ps=1.63u pd=1.63u
xsink_leg_source5 sink_leg_mid ibias sink_leg_tail vss sg13_lv_nmos w=1.29u l=2u as=0.2193p ad=0.2193p ps=1.63u pd=1.63u
xsink_leg_source6 sink_leg_mid ibias sink_leg_tail vss sg13_lv_nmos w=1.29u l=2u as=0.2193p ad=0.2193p ps=1.63u pd=1.63u
xsink_leg_switch sink_leg_tail up_leg sink_leg_foot vss sg13_lv_nmos w=0.44u l=0.13u as=0.1496p ad=0.0748p ps=1.56u pd=0.78u m=6 ; unit switch per finger
xsink_leg_foot sink_leg_foot up_leg vss vss sg13_lv_nmos w=0.44u l=0.13u as=0.1496p ad=0.1496p ps=1.56u pd=1.56u m=6
xsink_leg_foot_park sink_leg_foot up_leg vdd vdd sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsink_leg_rest sink_leg_tail up_leg_b sink_leg_mid vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsink_leg_park sink_leg_mid up_leg_b out vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* source unit leg, 4 uA
xsource_unit_cascode out pcas source_unit_mid vdd sg13_lv_pmos w=1.05u l=0.5u as=0.1785p ad=0.357p ps=1.39u pd=2.78u m=2 ; gm/ID 12, narrow to keep the junction at out small
xsource_unit_source1 source_unit_mid ipp source_unit_tail vdd sg13_lv_pmos w=1.37u l=2u as=0.2329p ad=0.2329p ps=1.71u pd=1.71u ; reference finger
xsource_unit_source2 source_unit_mid ipp source_unit_tail vdd sg13_lv_pmos w=1.37u l=2u as=0.2329p ad=0.2329p ps=1.71u pd=1.71u
xsource_unit_switch source_unit_tail dn_unit_b source_unit_foot vdd sg13_lv_pmos w=0.72u l=0.13u as=0.2448p ad=0.1224p ps=2.12u pd=1.06u m=2 ; minimum length, 10 mV a half
xsource_unit_foot source_unit_foot dn_unit_b vdd vdd sg13_lv_pmos w=0.72u l=0.13u as=0.2448p ad=0.2448p ps=2.12u pd=2.12u m=2
xsource_unit_foot_park source_unit_foot dn_unit_b vss vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; reverse-biases the lower half
xsource_unit_rest source_unit_tail dn_unit_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; source 0.8 V or more above its gate
xsource_unit_park source_unit_mid dn_unit_b out vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; no DC current

* source isel leg, 12 uA
xsource_leg_cascode out pcas source_leg_mid vdd sg13_lv_pmos w=1.05u l=0.5u as=0.1785p ad=0.357p ps=1.39u pd=2.78u m=6 ; one finger of the unit cascode per source
xsource_leg_source1 source_leg_mid ipp source_leg_tail vdd sg13_lv_pmos w=1.37u l=2u as=0.2329p ad=0.2329p ps=1.71u pd=1.71u ; reference finger
xsource_leg_source2 source_leg_mid ipp source_leg_tail vdd sg13_lv_pmos w=1.37u l=2u as=0.2329p ad=0.2329p ps=1.71u pd=1.71u
xsource_leg_source3 source_leg_mid ipp source_leg_tail vdd sg13_lv_pmos w=1.37u l=2u as=0.2329p ad=0.2329p ps=1.71u pd=1.71u
xsource_leg_source4 source_leg_mid ipp source_leg_tail vdd sg13_lv_pmos w=1.37u l=2u as=0.2329p ad=0.2329p ps=1.71u pd=1.71u
xsource_leg_source5 source_leg_mid ipp source_leg_tail vdd sg13_lv_pmos w=1.37u l=2u as=0.2329p ad=0.2329p ps=1.71u pd=1.71u
xsource_leg_source6 source_leg_mid ipp source_leg_tail vdd sg13_lv_pmos w=1.37u l=2u as=0.2329p ad=0.2329p ps=1.71u pd=1.71u
xsource_leg_switch source_leg_tail dn_leg_b source_leg_foot vdd sg13_lv_pmos w=0.72u l=0.13u as=0.2448p ad=0.1224p ps=2.12u pd=1.06u m=6 ; unit switch per finger
xsource_leg_foot source_leg_foot dn_leg_b vdd vdd sg13_lv_pmos w=0.72u l=0.13u as=0.2448p ad=0.2448p ps=2.12u pd=2.12u m=6
xsource_leg_foot_park source_leg_foot dn_leg_b vss vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsource_leg_rest source_leg_tail dn_leg_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsource_leg_park source_leg_mid dn_leg_b out vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* enable decode
* The gate lines stay live with pump_en low, and pump_en gates only the switch decode, so the enable
* moves no bias line and the first pulse of TRACK is like any other.
xenable_leg_nand_n1 enable_leg_b pump_en enable_leg_nand_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum logic
xenable_leg_nand_n2 enable_leg_nand_stack isel vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xenable_leg_nand_p1 enable_leg_b pump_en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenable_leg_nand_p2 enable_leg_b isel vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenable_leg_inv_n enable_leg enable_leg_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xenable_leg_inv_p enable_leg enable_leg_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* up decode
xup_unit_nand_n1 up_unit_b up up_unit_nand_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum logic
xup_unit_nand_n2 up_unit_nand_stack pump_en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup_unit_nand_p1 up_unit_b up vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup_unit_nand_p2 up_unit_b pump_en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup_unit_inv_n up_unit up_unit_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup_unit_inv_p up_unit up_unit_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup_leg_nand_n1 up_leg_b up up_leg_nand_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup_leg_nand_n2 up_leg_nand_stack enable_leg vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup_leg_nand_p1 up_leg_b up vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup_leg_nand_p2 up_leg_b enable_leg vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup_leg_inv_n up_leg up_leg_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup_leg_inv_p up_leg up_leg_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* down decode, active low at the PMOS switches
xdn_unit_nand_n1 dn_unit_b dn dn_unit_nand_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum logic
xdn_unit_nand_n2 dn_unit_nand_stack pump_en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdn_unit_nand_p1 dn_unit_b dn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn_unit_nand_p2 dn_unit_b pump_en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn_leg_nand_n1 dn_leg_b dn dn_leg_nand_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdn_leg_nand_n2 dn_leg_nand_stack enable_leg vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdn_leg_nand_p1 dn_leg_b dn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn_leg_nand_p2 dn_leg_b enable_leg vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate charge compensation
* A PMOS source turning on draws its channel charge from ipp and would start each pulse short. The
* switch gate edge returns that charge through these capacitors, set with the pump_charge testbench
* at 16 uA. The sink side needs none, because the ibias decoupling is large and the channel charge
* that a sink finger leaves in out already makes its pulses a little long.
xsource_unit_compensate dn_unit_b ipp cap_cmim w=1.713u l=1.713u ; 4.4 fF, 2.2 fF a finger
xsource_leg_compensate dn_leg_b ipp cap_cmim w=2.966u l=2.966u ; 13.2 fF

* decoupling
* MIM rather than MOS capacitors, because a MOS capacitor leaks 0.5 to 6 nA of gate current when fast
* and hot. Retune the compensation whenever a gate line capacitor changes.
xsink_gate_decouple ibias vss cap_cmim w=77.46u l=77.46u ; 9 pF on the ibias diode, so that eight fingers turning on barely move it
xsource_gate_decouple ipp vdd cap_cmim w=42.43u l=42.43u ; 2.7 pF
xpcas_decouple pcas vdd cap_cmim w=38.73u l=38.73u ; 2.25 pF
xncas_decouple ncas vss cap_cmim w=31.62u l=31.62u ; 1.5 pF

* wire loads
xwire_out out vss cparasitic c=10f
xwire_ibias ibias vss cparasitic c=5f
xwire_ipp ipp vss cparasitic c=5f

.ends lf_pump
