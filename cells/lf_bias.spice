* lf_bias: cascoded mirror bias network

.subckt lf_bias vdd vss ibias iop ipp ncas pcas

* ibias reference, wide-swing diode
* The diode is one sink finger of lf_pump, with a replica of the pump's switch pair below it, and the
* pump's sink fingers take their gate from it directly: one mirror from ibias to the UP current.
xnref_cascode ibias ncas nref_mid vss sg13_lv_nmos w=2.76u l=1u as=0.4692p ad=0.9384p ps=3.1u pd=6.2u ; pump sink cascode finger
xnref_source nref_mid ibias nref_tail vss sg13_lv_nmos w=1.29u l=2u as=0.2193p ad=0.2193p ps=1.63u pd=1.63u ; pump sink finger
xnref_switch nref_tail vdd nref_foot vss sg13_lv_nmos w=0.44u l=0.13u as=0.1496p ad=0.1496p ps=1.56u pd=1.56u ; pump switch finger, always on
xnref_foot nref_foot vdd vss vss sg13_lv_nmos w=0.44u l=0.13u as=0.1496p ad=0.1496p ps=1.56u pd=1.56u

* 16 uA into the pump's source reference
* Eight fingers, each its own instance, because this crossing adds to the DN current alone.
xnpp_cascode ipp ncas npp_mid vss sg13_lv_nmos w=2.76u l=1u as=0.4692p ad=0.9384p ps=3.1u pd=6.2u m=8 ; one cascode finger per source
xnpp_source1 npp_mid ibias npp_tail vss sg13_lv_nmos w=1.29u l=2u as=0.2193p ad=0.2193p ps=1.63u pd=1.63u ; pump sink finger
xnpp_source2 npp_mid ibias npp_tail vss sg13_lv_nmos w=1.29u l=2u as=0.2193p ad=0.2193p ps=1.63u pd=1.63u
xnpp_source3 npp_mid ibias npp_tail vss sg13_lv_nmos w=1.29u l=2u as=0.2193p ad=0.2193p ps=1.63u pd=1.63u
xnpp_source4 npp_mid ibias npp_tail vss sg13_lv_nmos w=1.29u l=2u as=0.2193p ad=0.2193p ps=1.63u pd=1.63u
xnpp_source5 npp_mid ibias npp_tail vss sg13_lv_nmos w=1.29u l=2u as=0.2193p ad=0.2193p ps=1.63u pd=1.63u
xnpp_source6 npp_mid ibias npp_tail vss sg13_lv_nmos w=1.29u l=2u as=0.2193p ad=0.2193p ps=1.63u pd=1.63u
xnpp_source7 npp_mid ibias npp_tail vss sg13_lv_nmos w=1.29u l=2u as=0.2193p ad=0.2193p ps=1.63u pd=1.63u
xnpp_source8 npp_mid ibias npp_tail vss sg13_lv_nmos w=1.29u l=2u as=0.2193p ad=0.2193p ps=1.63u pd=1.63u
xnpp_switch npp_tail vdd npp_foot vss sg13_lv_nmos w=0.44u l=0.13u as=0.1496p ad=0.1496p ps=1.56u pd=1.56u m=8 ; switch replica
xnpp_foot npp_foot vdd vss vss sg13_lv_nmos w=0.44u l=0.13u as=0.1496p ad=0.1496p ps=1.56u pd=1.56u m=8

* 2 uA sink for the op-amp
xnop_cascode iop ncas nop_mid vss sg13_lv_nmos w=2.76u l=1u as=0.4692p ad=0.9384p ps=3.1u pd=6.2u ; one finger, 1:1
xnop_source nop_mid ibias nop_tail vss sg13_lv_nmos w=1.29u l=2u as=0.2193p ad=0.2193p ps=1.63u pd=1.63u ; one finger, 1:1
xnop_switch nop_tail vdd nop_foot vss sg13_lv_nmos w=0.44u l=0.13u as=0.1496p ad=0.1496p ps=1.56u pd=1.56u ; switch replica
xnop_foot nop_foot vdd vss vss sg13_lv_nmos w=0.44u l=0.13u as=0.1496p ad=0.1496p ps=1.56u pd=1.56u

* cascode gate generators
* Each cascode gate comes from a cascode replica at the pump density stacked on rppd (0.15 V under
* ncas, 0.3 V under pcas), and that drop sets the Vds of every source below a cascode. The PMOS
* sources run at gm/ID 7.4 and need the larger drop.
* The generators draw their current from ibias through xpcas_sink, not through any cascode, so the
* network cannot rest with its cascodes off.
xrpcas vdd pcas_top vss rppd w=0.5u l=288.5u b=0 ; 150 kOhm, 2 uA gives 0.3 V
xpcas_diode pcas pcas pcas_top vdd sg13_lv_pmos w=0.53u l=0.5u as=0.18p ad=0.18p ps=1.74u pd=1.74u ; half a cascode finger at 1 uA
xpcas_sink_source1 pcas ibias pcas_sink_stack vss sg13_lv_nmos w=1.29u l=2u as=0.2193p ad=0.2193p ps=1.63u pd=1.63u ; two sink fingers in series give about 1 uA, which need not be exact
xpcas_sink_source2 pcas_sink_stack ibias vss vss sg13_lv_nmos w=1.29u l=2u as=0.2193p ad=0.2193p ps=1.63u pd=1.63u
xncas_source ncas pcas pcas_top vdd sg13_lv_pmos w=0.53u l=0.5u as=0.18p ad=0.18p ps=1.74u pd=1.74u ; copy of the pcas diode, 1 uA
xncas_diode ncas ncas ncas_bottom vss sg13_lv_nmos w=1.38u l=1u as=0.4692p ad=0.4692p ps=3.44u pd=3.44u ; half a cascode finger at 1 uA
xrncas ncas_bottom vss vss rppd w=0.5u l=288.5u b=0 ; 150 kOhm, 1 uA gives 0.15 V, which leaves the sink cascode saturated at 0.30 V

* wire loads
xwire_ibias ibias vss cparasitic c=5f
xwire_ncas ncas vss cparasitic c=5f
xwire_pcas pcas vss cparasitic c=5f

.ends lf_bias
