* lf_pump: steered cascode charge pump

.subckt lf_pump vdd vss out up dn isel1 isel0 pump_en ipp ncas pcas

* Every source conducts all the time. A pulse steers a leg's current from its dummy cascode to its out
* cascode, through a switch in the source of each, so the node between the sources and the switches keeps
* its level and the large sources never charge or discharge at an edge. Between pulses the source of the
* out cascode is parked on out, and the charge that it gives at turn-on returns to out at turn-off.
* Each source finger carries 2 uA and is its own instance, because copies made with m share one draw.

* source reference, 4 uA drawn by ipp, a copy of the unit leg
xsource_ref_source1 source_ref_a ipp vdd vdd sg13_lv_pmos w=4.03u l=6u as=0.6851p ad=0.6851p ps=4.37u pd=4.37u ; gm/ID 7.4, 24 um2 for 0.6% of spread a finger
xsource_ref_source2 source_ref_a ipp vdd vdd sg13_lv_pmos w=4.03u l=6u as=0.6851p ad=0.6851p ps=4.37u pd=4.37u
xsource_ref_switch source_ref_b vss source_ref_a vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; conducting copy of the out switch
xsource_ref_cascode ipp pcas source_ref_b source_ref_b sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; well on its source, as in every leg

* sink reference, 16 uA
* The UP current crosses from the source reference too, so that UP against DN compares two pairs of
* mirrors whose cascodes all drain near out, and the level of ipp (0.6 to 0.8 V) drops out of the ratio.
xsink_feed_source1 sink_feed_a ipp vdd vdd sg13_lv_pmos w=4.03u l=6u as=0.6851p ad=0.6851p ps=4.37u pd=4.37u
xsink_feed_source2 sink_feed_a ipp vdd vdd sg13_lv_pmos w=4.03u l=6u as=0.6851p ad=0.6851p ps=4.37u pd=4.37u
xsink_feed_source3 sink_feed_a ipp vdd vdd sg13_lv_pmos w=4.03u l=6u as=0.6851p ad=0.6851p ps=4.37u pd=4.37u
xsink_feed_source4 sink_feed_a ipp vdd vdd sg13_lv_pmos w=4.03u l=6u as=0.6851p ad=0.6851p ps=4.37u pd=4.37u
xsink_feed_source5 sink_feed_a ipp vdd vdd sg13_lv_pmos w=4.03u l=6u as=0.6851p ad=0.6851p ps=4.37u pd=4.37u
xsink_feed_source6 sink_feed_a ipp vdd vdd sg13_lv_pmos w=4.03u l=6u as=0.6851p ad=0.6851p ps=4.37u pd=4.37u
xsink_feed_source7 sink_feed_a ipp vdd vdd sg13_lv_pmos w=4.03u l=6u as=0.6851p ad=0.6851p ps=4.37u pd=4.37u
xsink_feed_source8 sink_feed_a ipp vdd vdd sg13_lv_pmos w=4.03u l=6u as=0.6851p ad=0.6851p ps=4.37u pd=4.37u
xsink_feed_switch sink_feed_b vss sink_feed_a vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=4
xsink_feed_cascode ipn pcas sink_feed_b sink_feed_b sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u m=4
xsink_ref_source1 sink_ref_a ipn vss vss sg13_lv_nmos w=3.64u l=10u as=0.6188p ad=0.6188p ps=3.98u pd=3.98u ; gm/ID 9, 36 um2 for 0.6% of spread a finger
xsink_ref_source2 sink_ref_a ipn vss vss sg13_lv_nmos w=3.64u l=10u as=0.6188p ad=0.6188p ps=3.98u pd=3.98u
xsink_ref_source3 sink_ref_a ipn vss vss sg13_lv_nmos w=3.64u l=10u as=0.6188p ad=0.6188p ps=3.98u pd=3.98u
xsink_ref_source4 sink_ref_a ipn vss vss sg13_lv_nmos w=3.64u l=10u as=0.6188p ad=0.6188p ps=3.98u pd=3.98u
xsink_ref_source5 sink_ref_a ipn vss vss sg13_lv_nmos w=3.64u l=10u as=0.6188p ad=0.6188p ps=3.98u pd=3.98u
xsink_ref_source6 sink_ref_a ipn vss vss sg13_lv_nmos w=3.64u l=10u as=0.6188p ad=0.6188p ps=3.98u pd=3.98u
xsink_ref_source7 sink_ref_a ipn vss vss sg13_lv_nmos w=3.64u l=10u as=0.6188p ad=0.6188p ps=3.98u pd=3.98u
xsink_ref_source8 sink_ref_a ipn vss vss sg13_lv_nmos w=3.64u l=10u as=0.6188p ad=0.6188p ps=3.98u pd=3.98u
xsink_ref_switch sink_ref_b vdd sink_ref_a vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=4 ; conducting copy of the out switch
xsink_ref_cascode ipn ncas sink_ref_b vss sg13_lv_nmos w=4.38u l=1u as=1.489p ad=1.489p ps=9.44u pd=9.44u m=8

* sink 4 uA
xsink_unit_source1 sink_unit_a ipn vss vss sg13_lv_nmos w=3.64u l=10u as=0.6188p ad=0.6188p ps=3.98u pd=3.98u
xsink_unit_source2 sink_unit_a ipn vss vss sg13_lv_nmos w=3.64u l=10u as=0.6188p ad=0.6188p ps=3.98u pd=3.98u
xsink_unit_switch sink_unit_b up_unit sink_unit_a vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 12 mV at the slow corner
xsink_unit_cascode out ncas sink_unit_b vss sg13_lv_nmos w=4.38u l=1u as=1.489p ad=1.489p ps=9.44u pd=9.44u m=2 ; gm/ID 22, saturated at 0.35 V on out when fast and hot
xsink_unit_park sink_unit_b up_unit_spill out vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, its gate sits at vdd over out
xsink_unit_spill sink_unit_c up_unit_spill sink_unit_a vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsink_unit_dump vdd ncas sink_unit_c vss sg13_lv_nmos w=4.38u l=1u as=1.489p ad=1.489p ps=9.44u pd=9.44u m=2 ; equal to the out cascode

* sink isel leg, 12 uA
xsink_leg_source1 sink_leg_a ipn vss vss sg13_lv_nmos w=3.64u l=10u as=0.6188p ad=0.6188p ps=3.98u pd=3.98u
xsink_leg_source2 sink_leg_a ipn vss vss sg13_lv_nmos w=3.64u l=10u as=0.6188p ad=0.6188p ps=3.98u pd=3.98u
xsink_leg_source3 sink_leg_a ipn vss vss sg13_lv_nmos w=3.64u l=10u as=0.6188p ad=0.6188p ps=3.98u pd=3.98u
xsink_leg_source4 sink_leg_a ipn vss vss sg13_lv_nmos w=3.64u l=10u as=0.6188p ad=0.6188p ps=3.98u pd=3.98u
xsink_leg_source5 sink_leg_a ipn vss vss sg13_lv_nmos w=3.64u l=10u as=0.6188p ad=0.6188p ps=3.98u pd=3.98u
xsink_leg_source6 sink_leg_a ipn vss vss sg13_lv_nmos w=3.64u l=10u as=0.6188p ad=0.6188p ps=3.98u pd=3.98u
xsink_leg_switch sink_leg_b up_leg sink_leg_a vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=3
xsink_leg_cascode out ncas sink_leg_b vss sg13_lv_nmos w=4.38u l=1u as=1.489p ad=1.489p ps=9.44u pd=9.44u m=6
xsink_leg_park sink_leg_b up_leg_spill out vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsink_leg_spill sink_leg_c up_leg_spill sink_leg_a vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=3
xsink_leg_dump vdd ncas sink_leg_c vss sg13_lv_nmos w=4.38u l=1u as=1.489p ad=1.489p ps=9.44u pd=9.44u m=6

* sink 1 uA
* Each source of the 1 uA leg is a finger of twice the length, so that the leg keeps the density and
* the spread of the unit leg at a quarter of its current. The NMOS one is two fingers in series,
* because a single 20 um device reads 12% above half a finger in the kit's model.
xsink_low_source1 sink_low_a ipn sink_low_stack vss sg13_lv_nmos w=3.64u l=10u as=0.6188p ad=0.6188p ps=3.98u pd=3.98u
xsink_low_source2 sink_low_stack ipn vss vss sg13_lv_nmos w=3.64u l=10u as=0.6188p ad=0.6188p ps=3.98u pd=3.98u
xsink_low_switch sink_low_b up_low sink_low_a vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as in the unit leg, whose edge charge balances that of the DN side
xsink_low_cascode out ncas sink_low_b vss sg13_lv_nmos w=2.19u l=1u as=0.7446p ad=0.7446p ps=5.06u pd=5.06u ; half a finger's cascode, at the density of the others
xsink_low_park sink_low_b up_low_spill out vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsink_low_spill sink_low_c up_low_spill sink_low_a vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsink_low_dump vdd ncas sink_low_c vss sg13_lv_nmos w=2.19u l=1u as=0.7446p ad=0.7446p ps=5.06u pd=5.06u

* source 4 uA
* The out cascode's well sits on its source, so that its junctions on out and on the parked node see
* no voltage between pulses and leak nothing into out.
xsource_unit_source1 source_unit_a ipp vdd vdd sg13_lv_pmos w=4.03u l=6u as=0.6851p ad=0.6851p ps=4.37u pd=4.37u
xsource_unit_source2 source_unit_a ipp vdd vdd sg13_lv_pmos w=4.03u l=6u as=0.6851p ad=0.6851p ps=4.37u pd=4.37u
xsource_unit_switch source_unit_b dn_unit_b source_unit_a vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; narrowest for 0.35 V of headroom, because its drain edge on the parked node leaks into out
xsource_unit_cascode out pcas source_unit_b source_unit_b sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2 uA a square, one narrow device on out
xsource_unit_park source_unit_b dn_unit_b out vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, its gate sits at vdd over out
xsource_unit_spill source_unit_c dn_unit_spill source_unit_a vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsource_unit_dump vss pcas source_unit_c source_unit_c sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* source isel leg, 12 uA
xsource_leg_source1 source_leg_a ipp vdd vdd sg13_lv_pmos w=4.03u l=6u as=0.6851p ad=0.6851p ps=4.37u pd=4.37u
xsource_leg_source2 source_leg_a ipp vdd vdd sg13_lv_pmos w=4.03u l=6u as=0.6851p ad=0.6851p ps=4.37u pd=4.37u
xsource_leg_source3 source_leg_a ipp vdd vdd sg13_lv_pmos w=4.03u l=6u as=0.6851p ad=0.6851p ps=4.37u pd=4.37u
xsource_leg_source4 source_leg_a ipp vdd vdd sg13_lv_pmos w=4.03u l=6u as=0.6851p ad=0.6851p ps=4.37u pd=4.37u
xsource_leg_source5 source_leg_a ipp vdd vdd sg13_lv_pmos w=4.03u l=6u as=0.6851p ad=0.6851p ps=4.37u pd=4.37u
xsource_leg_source6 source_leg_a ipp vdd vdd sg13_lv_pmos w=4.03u l=6u as=0.6851p ad=0.6851p ps=4.37u pd=4.37u
xsource_leg_switch source_leg_b dn_leg_b source_leg_a vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=3
xsource_leg_cascode out pcas source_leg_b source_leg_b sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u m=3
xsource_leg_park source_leg_b dn_leg_b out vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsource_leg_spill source_leg_c dn_leg_spill source_leg_a vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=3
xsource_leg_dump vss pcas source_leg_c source_leg_c sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u m=3

* source 1 uA
xsource_low_source source_low_a ipp vdd vdd sg13_lv_pmos w=3.99u l=12u as=0.6851p ad=0.6851p ps=4.37u pd=4.37u ; one finger of twice the length, 1% narrower for the 40 mV more Vds that its short cascode leaves it
xsource_low_switch source_low_b dn_low_b source_low_a vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, for the least edge charge at 1 uA
xsource_low_cascode out pcas source_low_b source_low_b sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest at the unit's length, because a longer channel returns its charge to out
xsource_low_park source_low_b dn_low_b out vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsource_low_spill source_low_c dn_low_spill source_low_a vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsource_low_dump vss pcas source_low_c source_low_c sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* range decode
* Code 0 runs the unit leg, code 1 the unit and isel legs, codes 2 and 3 the 1 uA leg alone.
xisel1_inv_n isel1_b isel1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum logic
xisel1_inv_p isel1_b isel1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenable_unit_nand_n1 enable_unit_b pump_en enable_unit_nand_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xenable_unit_nand_n2 enable_unit_nand_stack isel1_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xenable_unit_nand_p1 enable_unit_b pump_en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenable_unit_nand_p2 enable_unit_b isel1_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenable_unit_inv_n enable_unit enable_unit_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xenable_unit_inv_p enable_unit enable_unit_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenable_leg_nand_n1 enable_leg_b pump_en enable_leg_nand_stack vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u ; series trio, one and a half times the pair
xenable_leg_nand_n2 enable_leg_nand_stack isel0 enable_leg_nand_stack2 vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xenable_leg_nand_n3 enable_leg_nand_stack2 isel1_b vss vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xenable_leg_nand_p1 enable_leg_b pump_en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenable_leg_nand_p2 enable_leg_b isel0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenable_leg_nand_p3 enable_leg_b isel1_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenable_leg_inv_n enable_leg enable_leg_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xenable_leg_inv_p enable_leg enable_leg_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenable_low_nand_n1 enable_low_b pump_en enable_low_nand_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xenable_low_nand_n2 enable_low_nand_stack isel1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xenable_low_nand_p1 enable_low_b pump_en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenable_low_nand_p2 enable_low_b isel1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenable_low_inv_n enable_low enable_low_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xenable_low_inv_p enable_low enable_low_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* switch drive
* The gates of a leg's out and dummy switch come one through a pass gate and an inverter, the other
* through two inverters, so that both edges of a pulse see the same delay on both. The last inverters
* are skewed, so that the two gates cross where both switches conduct: high for the NMOS switches of
* UP, low for the PMOS switches of DN. The node between the sources and the switches never floats.

* up unit
xup_unit_nand_n1 up_unit_n up up_unit_nand_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup_unit_nand_n2 up_unit_nand_stack enable_unit vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup_unit_nand_p1 up_unit_n up vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup_unit_nand_p2 up_unit_n enable_unit vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup_unit_pass_n up_unit_n vdd up_unit_pass vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; sized so that both paths have one mean delay
xup_unit_pass_p up_unit_n vss up_unit_pass vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xup_unit_inv_n up_unit_p up_unit_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup_unit_inv_p up_unit_p up_unit_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup_unit_drive_pass_n up_unit up_unit_pass vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; rises fast, falls slow
xup_unit_drive_pass_p up_unit up_unit_pass vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xup_unit_drive_inv_n up_unit_spill up_unit_p vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xup_unit_drive_inv_p up_unit_spill up_unit_p vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* up low
xup_low_nand_n1 up_low_n up up_low_nand_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup_low_nand_n2 up_low_nand_stack enable_low vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup_low_nand_p1 up_low_n up vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup_low_nand_p2 up_low_n enable_low vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup_low_pass_n up_low_n vdd up_low_pass vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xup_low_pass_p up_low_n vss up_low_pass vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xup_low_inv_n up_low_p up_low_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup_low_inv_p up_low_p up_low_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup_low_drive_pass_n up_low up_low_pass vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xup_low_drive_pass_p up_low up_low_pass vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xup_low_drive_inv_n up_low_spill up_low_p vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xup_low_drive_inv_p up_low_spill up_low_p vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* up leg
xup_leg_nand_n1 up_leg_n up up_leg_nand_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup_leg_nand_n2 up_leg_nand_stack enable_leg vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup_leg_nand_p1 up_leg_n up vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup_leg_nand_p2 up_leg_n enable_leg vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup_leg_pass_n up_leg_n vdd up_leg_pass vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xup_leg_pass_p up_leg_n vss up_leg_pass vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xup_leg_inv_n up_leg_p up_leg_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup_leg_inv_p up_leg_p up_leg_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup_leg_drive_pass_n up_leg up_leg_pass vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xup_leg_drive_pass_p up_leg up_leg_pass vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xup_leg_drive_inv_n up_leg_spill up_leg_p vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xup_leg_drive_inv_p up_leg_spill up_leg_p vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* dn unit
xdn_unit_nand_n1 dn_unit_n dn dn_unit_nand_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdn_unit_nand_n2 dn_unit_nand_stack enable_unit vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdn_unit_nand_p1 dn_unit_n dn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn_unit_nand_p2 dn_unit_n enable_unit vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn_unit_pass_n dn_unit_n vdd dn_unit_pass vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; sized so that both paths have one mean delay
xdn_unit_pass_p dn_unit_n vss dn_unit_pass vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdn_unit_inv_n dn_unit_p dn_unit_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdn_unit_inv_p dn_unit_p dn_unit_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn_unit_drive_pass_n dn_unit_spill dn_unit_pass vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; falls fast, rises slow
xdn_unit_drive_pass_p dn_unit_spill dn_unit_pass vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdn_unit_drive_inv_n dn_unit_b dn_unit_p vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xdn_unit_drive_inv_p dn_unit_b dn_unit_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* dn low
xdn_low_nand_n1 dn_low_n dn dn_low_nand_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdn_low_nand_n2 dn_low_nand_stack enable_low vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdn_low_nand_p1 dn_low_n dn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn_low_nand_p2 dn_low_n enable_low vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn_low_pass_n dn_low_n vdd dn_low_pass vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdn_low_pass_p dn_low_n vss dn_low_pass vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdn_low_inv_n dn_low_p dn_low_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdn_low_inv_p dn_low_p dn_low_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn_low_drive_pass_n dn_low_spill dn_low_pass vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xdn_low_drive_pass_p dn_low_spill dn_low_pass vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdn_low_drive_inv_n dn_low_b dn_low_p vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xdn_low_drive_inv_p dn_low_b dn_low_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* dn leg
xdn_leg_nand_n1 dn_leg_n dn dn_leg_nand_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdn_leg_nand_n2 dn_leg_nand_stack enable_leg vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdn_leg_nand_p1 dn_leg_n dn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn_leg_nand_p2 dn_leg_n enable_leg vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn_leg_pass_n dn_leg_n vdd dn_leg_pass vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdn_leg_pass_p dn_leg_n vss dn_leg_pass vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdn_leg_inv_n dn_leg_p dn_leg_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdn_leg_inv_p dn_leg_p dn_leg_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn_leg_drive_pass_n dn_leg_spill dn_leg_pass vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xdn_leg_drive_pass_p dn_leg_spill dn_leg_pass vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdn_leg_drive_inv_n dn_leg_b dn_leg_p vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xdn_leg_drive_inv_p dn_leg_b dn_leg_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* cascode line decoupling
* MIM rather than MOS capacitors, because a MOS capacitor leaks 0.5 to 6 nA of gate current when fast
* and hot. Each cascode gate sees the edges of its parked source.
xpcas_decouple pcas vdd cap_cmim w=38.73u l=38.73u ; 2.25 pF
xncas_decouple ncas vss cap_cmim w=31.62u l=31.62u ; 1.5 pF

* wire loads
xwire_out out vss cparasitic c=10f
xwire_ipn ipn vss cparasitic c=5f
xwire_ipp ipp vss cparasitic c=5f

.ends lf_pump
