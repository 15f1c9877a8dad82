* lf_bias: cascoded mirror bias network

.subckt lf_bias vdd vss ibias iop ipp ncas pcas

* ibias reference, wide-swing diode
* Every NMOS branch is the pump's sink finger with a conducting copy of the pump's out switch and its
* cascode above it, so that each source sees the Vds of a pump source.
xnref_source nref_a ibias vss vss sg13_lv_nmos w=3.64u l=10u as=0.6188p ad=0.6188p ps=3.98u pd=3.98u ; pump sink finger
xnref_switch nref_b vdd nref_a vss sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u ; half the out switch of a 4 uA leg
xnref_cascode ibias ncas nref_b vss sg13_lv_nmos w=4.38u l=1u as=1.489p ad=1.489p ps=9.44u pd=9.44u ; pump cascode finger

* 4 uA into the pump's source reference
* Its accuracy sets the pump current, not UP against DN, which the pump's own references compare.
xnpp_source1 npp_a ibias vss vss sg13_lv_nmos w=3.64u l=10u as=0.6188p ad=0.6188p ps=3.98u pd=3.98u
xnpp_source2 npp_a ibias vss vss sg13_lv_nmos w=3.64u l=10u as=0.6188p ad=0.6188p ps=3.98u pd=3.98u
xnpp_switch npp_b vdd npp_a vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnpp_cascode ipp ncas npp_b vss sg13_lv_nmos w=4.38u l=1u as=1.489p ad=1.489p ps=9.44u pd=9.44u m=2

* 2 uA sink for the op-amp
xnop_source nop_a ibias vss vss sg13_lv_nmos w=3.64u l=10u as=0.6188p ad=0.6188p ps=3.98u pd=3.98u ; one finger, 1:1
xnop_switch nop_b vdd nop_a vss sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
xnop_cascode iop ncas nop_b vss sg13_lv_nmos w=4.38u l=1u as=1.489p ad=1.489p ps=9.44u pd=9.44u

* cascode gate generators
* Each cascode gate comes from a cascode replica at the pump density stacked on rppd (0.25 V under
* ncas, 0.35 V under pcas), and that drop, less the drop of a switch, sets the Vds of every source below
* a cascode.
* The generators draw their current from ibias through xpcas_sink, not through any cascode, so the
* network cannot rest with its cascodes off.
xrpcas vdd pcas_top vss rppd w=0.5u l=336.5u b=0 ; 175 kOhm, 2 uA gives 0.35 V
xpcas_diode pcas pcas pcas_top pcas_top sg13_lv_pmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; a quarter of a 4 uA cascode at 1 uA, well on its source
xpcas_sink_source1 pcas ibias pcas_sink_stack vss sg13_lv_nmos w=3.64u l=10u as=0.6188p ad=0.6188p ps=3.98u pd=3.98u ; two sink fingers in series give about 1 uA, which need not be exact
xpcas_sink_source2 pcas_sink_stack ibias vss vss sg13_lv_nmos w=3.64u l=10u as=0.6188p ad=0.6188p ps=3.98u pd=3.98u
xncas_source ncas pcas pcas_top pcas_top sg13_lv_pmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; copy of the pcas diode, 1 uA
xncas_diode ncas ncas ncas_bottom vss sg13_lv_nmos w=2.19u l=1u as=0.7446p ad=0.7446p ps=5.06u pd=5.06u ; half a cascode finger at 1 uA
xrncas ncas_bottom vss vss rppd w=0.5u l=480.8u b=0 ; 250 kOhm, 1 uA gives 0.25 V, which leaves the sink cascode saturated at 0.35 V

* wire loads
xwire_ibias ibias vss cparasitic c=5f
xwire_ncas ncas vss cparasitic c=5f
xwire_pcas pcas vss cparasitic c=5f

.ends lf_bias
