* lf_pump: source-switched cascode charge pump

.subckt lf_pump vdd vss out up dn isel pump_en ipp ipn ncas pcas

* sink reference, fed 2 uA by ipn
* The switch replica keeps the reference source at the same Vds as an enabled leg.
* Every sink switch is a stacked pair, so that the foot between the halves can be parked at vdd while the leg is idle.
xsink_ref_cascode ipn ncas sink_ref_mid vss sg13_lv_nmos w=8.27u l=3u as=2.812p ad=2.812p ps=17.22u pd=17.22u ; gm/ID 20 at 2 uA, low Vgs leaves room for the stack at 0.30 V
xsink_ref_source sink_ref_mid ipn sink_ref_tail vss sg13_lv_nmos w=1.29u l=2u as=0.4386p ad=0.4386p ps=3.26u pd=3.26u ; gm/ID 12, Vgs high enough to keep the reference cascode saturated when fast and hot
xsink_ref_switch sink_ref_tail vdd sink_ref_foot vss sg13_lv_nmos w=0.68u l=0.2u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u ; 5 mV at 2 uA with 0.9 V of gate drive, half the stack's 10 mV
xsink_ref_foot sink_ref_foot vdd vss vss sg13_lv_nmos w=0.68u l=0.2u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u ; lower half, 5 mV

* sink unit leg, 4 uA
xsink_unit_cascode out ncas sink_unit_mid vss sg13_lv_nmos w=8.27u l=3u as=2.812p ad=2.812p ps=17.22u pd=17.22u m=2 ; two reference fingers
xsink_unit_source sink_unit_mid sink_gate_unit sink_unit_tail vss sg13_lv_nmos w=1.29u l=2u as=0.4386p ad=0.4386p ps=3.26u pd=3.26u m=2 ; two reference fingers, one draw per unit
xsink_unit_switch sink_unit_tail up_unit sink_unit_foot vss sg13_lv_nmos w=0.68u l=0.2u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u m=2 ; same drop as the replica
xsink_unit_foot sink_unit_foot up_unit vss vss sg13_lv_nmos w=0.68u l=0.2u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u m=2 ; same drop as the replica

* sink 3-unit leg, 12 uA with isel
* Each unit source is its own instance, so that it mismatches on its own. The cascode and switch copies share one draw, which moves the current little.
xsink_leg_cascode out ncas sink_leg_mid vss sg13_lv_nmos w=8.27u l=3u as=2.812p ad=2.812p ps=17.22u pd=17.22u m=6 ; six reference fingers
xsink_leg_source1 sink_leg_mid sink_gate_leg sink_leg_tail vss sg13_lv_nmos w=1.29u l=2u as=0.4386p ad=0.4386p ps=3.26u pd=3.26u m=2 ; unit 1 of 3
xsink_leg_source2 sink_leg_mid sink_gate_leg sink_leg_tail vss sg13_lv_nmos w=1.29u l=2u as=0.4386p ad=0.4386p ps=3.26u pd=3.26u m=2 ; unit 2 of 3
xsink_leg_source3 sink_leg_mid sink_gate_leg sink_leg_tail vss sg13_lv_nmos w=1.29u l=2u as=0.4386p ad=0.4386p ps=3.26u pd=3.26u m=2 ; unit 3 of 3
xsink_leg_switch sink_leg_tail up_leg sink_leg_foot vss sg13_lv_nmos w=0.68u l=0.2u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u m=6 ; same drop as the replica
xsink_leg_foot sink_leg_foot up_leg vss vss sg13_lv_nmos w=0.68u l=0.2u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u m=6 ; same drop as the replica

* source reference, drained 2 uA by ipp
xsource_ref_cascode ipp pcas source_ref_mid vdd sg13_lv_pmos w=2.11u l=1u as=0.7174p ad=0.7174p ps=4.9u pd=4.9u ; gm/ID 12 at 2 uA, narrow to keep the junction leakage at out low
xsource_ref_source source_ref_mid ipp source_ref_tail vdd sg13_lv_pmos w=4.61u l=2u as=1.567p ad=1.567p ps=9.9u pd=9.9u ; gm/ID 12, matches the sink source
xsource_ref_switch source_ref_tail vss vdd vdd sg13_lv_pmos w=1.1u l=0.2u as=0.374p ad=0.374p ps=2.88u pd=2.88u ; 10 mV at 2 uA with 0.9 V of gate drive

* source unit leg, 4 uA
xsource_unit_cascode out pcas source_unit_mid vdd sg13_lv_pmos w=2.11u l=1u as=0.7174p ad=0.7174p ps=4.9u pd=4.9u m=2 ; two reference fingers
xsource_unit_source source_unit_mid source_gate_unit source_unit_tail vdd sg13_lv_pmos w=4.61u l=2u as=1.567p ad=1.567p ps=9.9u pd=9.9u m=2 ; two reference fingers, one draw per unit
xsource_unit_switch source_unit_tail dn_unit_b vdd vdd sg13_lv_pmos w=1.1u l=0.2u as=0.374p ad=0.374p ps=2.88u pd=2.88u m=2 ; same drop as the replica

* source 3-unit leg, 12 uA with isel
xsource_leg_cascode out pcas source_leg_mid vdd sg13_lv_pmos w=2.11u l=1u as=0.7174p ad=0.7174p ps=4.9u pd=4.9u m=6 ; six reference fingers, one shared draw
xsource_leg_source1 source_leg_mid source_gate_leg source_leg_tail vdd sg13_lv_pmos w=4.61u l=2u as=1.567p ad=1.567p ps=9.9u pd=9.9u m=2 ; unit 1 of 3
xsource_leg_source2 source_leg_mid source_gate_leg source_leg_tail vdd sg13_lv_pmos w=4.61u l=2u as=1.567p ad=1.567p ps=9.9u pd=9.9u m=2 ; unit 2 of 3
xsource_leg_source3 source_leg_mid source_gate_leg source_leg_tail vdd sg13_lv_pmos w=4.61u l=2u as=1.567p ad=1.567p ps=9.9u pd=9.9u m=2 ; unit 3 of 3
xsource_leg_switch source_leg_tail dn_leg_b vdd vdd sg13_lv_pmos w=1.1u l=0.2u as=0.374p ad=0.374p ps=2.88u pd=2.88u m=6 ; same drop as the replica, one shared draw

* gate steering
* A disabled leg has its source gate clamped to the rail and its pass gate open, so the reference lines carry no extra load.
xsink_unit_pass_n ipn pump_en sink_gate_unit vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; carries no DC current
xsink_unit_pass_p ipn enable_b sink_gate_unit vdd sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; carries no DC current
xsink_unit_clamp sink_gate_unit enable_b vss vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the gate at vss
xsink_leg_pass_n ipn enable_leg sink_gate_leg vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; carries no DC current
xsink_leg_pass_p ipn enable_leg_b sink_gate_leg vdd sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; carries no DC current
xsink_leg_clamp sink_gate_leg enable_leg_b vss vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the gate at vss
xsource_unit_pass_n ipp pump_en source_gate_unit vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; carries no DC current
xsource_unit_pass_p ipp enable_b source_gate_unit vdd sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; carries no DC current
xsource_unit_clamp source_gate_unit pump_en vdd vdd sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the gate at vdd
xsource_leg_pass_n ipp enable_leg source_gate_leg vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; carries no DC current
xsource_leg_pass_p ipp enable_leg_b source_gate_leg vdd sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; carries no DC current
xsource_leg_clamp source_gate_leg enable_leg vdd vdd sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the gate at vdd

* leg parking
* A sink switch that is off, idle or disabled, has its foot pulled to vdd. The upper half then sees a negative Vgs from either end and leaks next to nothing into the tail, so the tail settles at the mid node and the source draws no current from out.
* A disabled source leg has its mid node pulled to vss, so that the junction leakage of that node drains to vss instead of through the cascode to out.
xsink_unit_park sink_unit_foot up_unit vdd vdd sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; carries only the lower half's leakage, small load on the foot
xsink_leg_park sink_leg_foot up_leg vdd vdd sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; carries only the lower half's leakage, small load on the foot
xsource_unit_park source_unit_mid enable_b vss vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; no DC current, small load on the mid node
xsource_leg_park source_leg_mid enable_leg_b vss vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; no DC current, small load on the mid node

* enable decode
* The switches are gated by the enables too, so that a disabled pump has an off switch in series with every clamped source.
xenable_inv_n enable_b pump_en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum logic
xenable_inv_p enable_b pump_en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum logic
xenable_leg_nand_n1 enable_leg_b pump_en enable_leg_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum logic
xenable_leg_nand_n2 enable_leg_stack isel vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum logic
xenable_leg_nand_p1 enable_leg_b pump_en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum logic
xenable_leg_nand_p2 enable_leg_b isel vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum logic
xenable_leg_inv_n enable_leg enable_leg_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum logic
xenable_leg_inv_p enable_leg enable_leg_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum logic

* up decode
xup_unit_nand_n1 up_unit_b up up_unit_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum logic
xup_unit_nand_n2 up_unit_stack pump_en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum logic
xup_unit_nand_p1 up_unit_b up vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum logic
xup_unit_nand_p2 up_unit_b pump_en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum logic
xup_unit_inv_n up_unit up_unit_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum logic
xup_unit_inv_p up_unit up_unit_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum logic
xup_leg_nand_n1 up_leg_b up up_leg_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum logic
xup_leg_nand_n2 up_leg_stack enable_leg vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum logic
xup_leg_nand_p1 up_leg_b up vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum logic
xup_leg_nand_p2 up_leg_b enable_leg vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum logic
xup_leg_inv_n up_leg up_leg_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum logic
xup_leg_inv_p up_leg up_leg_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum logic

* down decode, active low at the PMOS switches
xdn_unit_nand_n1 dn_unit_b dn dn_unit_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum logic
xdn_unit_nand_n2 dn_unit_stack pump_en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum logic
xdn_unit_nand_p1 dn_unit_b dn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum logic
xdn_unit_nand_p2 dn_unit_b pump_en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum logic
xdn_leg_nand_n1 dn_leg_b dn dn_leg_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum logic
xdn_leg_nand_n2 dn_leg_stack enable_leg vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum logic
xdn_leg_nand_p1 dn_leg_b dn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum logic
xdn_leg_nand_p2 dn_leg_b enable_leg vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum logic

* gate charge compensation
* A source turning on draws its channel charge from its gate line and would start each pulse short. The switch gate edge returns that charge through these capacitors.
* The PMOS value sits between the first DN pulse after a long idle and the later pulses of a train, because the source mid nodes keep charge from one pulse to the next.
xsink_unit_compensate up_unit sink_gate_unit cap_cmim w=1.53u l=1.53u ; 3.5 fF, 1.75 fF a finger, set with the pump_charge testbench
xsink_leg_compensate up_leg sink_gate_leg cap_cmim w=2.65u l=2.65u ; 10.5 fF, 1.75 fF a finger
xsource_unit_compensate dn_unit_b source_gate_unit cap_cmim w=2.45u l=2.45u ; 9 fF, 4.5 fF a finger, set with the pump_charge and increment testbenches
xsource_leg_compensate dn_leg_b source_gate_leg cap_cmim w=4.24u l=4.24u ; 27 fF, 4.5 fF a finger

* gate decoupling
* MIM rather than MOS capacitors, because a MOS capacitor leaks 0.5 to 6 nA of gate current when fast and hot, which loads the mirror that holds the line.
* Retune the compensation with the pump_charge testbench whenever one of these values changes, because the charge per pulse depends on them.
xsink_unit_decouple sink_gate_unit vss cap_cmim w=31.62u l=31.62u ; 1.5 pF, what the compensation leaves moves the gate by a few mV
xsink_leg_decouple sink_gate_leg vss cap_cmim w=31.62u l=31.62u ; 1.5 pF
xsource_unit_decouple source_gate_unit vdd cap_cmim w=30u l=30u ; 1.35 pF, set with the pump_charge testbench
xsource_leg_decouple source_gate_leg vdd cap_cmim w=30u l=30u ; 1.35 pF

* cascode line decoupling
* The pcas line is held stiff, while ncas gets 0.13 pF only, because its dip during an UP pulse offsets the charge that the sink tail takes from out after the pulse.
xpcas_decouple pcas vdd cap_cmim w=38.73u l=38.73u ; 2.25 pF, cascode gate kick would squeeze the source Vds during DN
xncas_decouple ncas vss cap_cmim w=9.31u l=9.31u ; 0.13 pF, set with the pump_charge testbench

* source tail rest
* Between DN pulses each PMOS tail is held at its own gate. The tail and channel charge of a finished pulse then goes to the gate line instead of out, and every pulse starts from the same tail voltage. The series device opens the path while the leg is disabled.
xsource_unit_rest source_unit_tail dn_unit_b source_unit_rest_mid vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; carries no DC current
xsource_unit_rest_enable source_unit_rest_mid pump_en source_gate_unit vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; carries no DC current
xsource_leg_rest source_leg_tail dn_leg_b source_leg_rest_mid vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; carries no DC current
xsource_leg_rest_enable source_leg_rest_mid enable_leg source_gate_leg vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; carries no DC current

* wire loads
xwire_out out vss cparasitic c=10f
xwire_sink_gate_unit sink_gate_unit vss cparasitic c=3f
xwire_sink_gate_leg sink_gate_leg vss cparasitic c=5f
xwire_source_gate_unit source_gate_unit vss cparasitic c=3f
xwire_source_gate_leg source_gate_leg vss cparasitic c=5f

.ends lf_pump
