* lf_bias: cascoded mirror bias network

.subckt lf_bias vdd vss ibias iop ipp ipn ncas pcas

* ibias reference, wide-swing diode
* The fingers copy the pump's own so that ipp and ipn see the same densities as the pump references.
xnref_cascode ibias ncas nref_mid vss sg13_lv_nmos w=8.27u l=3u as=2.812p ad=2.812p ps=17.22u pd=17.22u ; pump sink cascode finger
xnref_source nref_mid ibias vss vss sg13_lv_nmos w=1.29u l=2u as=0.4386p ad=0.4386p ps=3.26u pd=3.26u ; same finger as the pump sink devices

* 2 uA sinks for the op-amp, the pump source reference and the local PMOS reference
xnop_cascode iop ncas nop_mid vss sg13_lv_nmos w=8.27u l=3u as=2.812p ad=2.812p ps=17.22u pd=17.22u ; one finger, 1:1
xnop_source nop_mid ibias vss vss sg13_lv_nmos w=1.29u l=2u as=0.4386p ad=0.4386p ps=3.26u pd=3.26u ; one finger, 1:1
xnpp_cascode ipp ncas npp_mid vss sg13_lv_nmos w=8.27u l=3u as=2.812p ad=2.812p ps=17.22u pd=17.22u ; one finger, 1:1
xnpp_source npp_mid ibias vss vss sg13_lv_nmos w=1.29u l=2u as=0.4386p ad=0.4386p ps=3.26u pd=3.26u ; one finger, 1:1
xnpref_cascode pref ncas npref_mid vss sg13_lv_nmos w=8.27u l=3u as=2.812p ad=2.812p ps=17.22u pd=17.22u ; one finger, 1:1
xnpref_source npref_mid ibias vss vss sg13_lv_nmos w=1.29u l=2u as=0.4386p ad=0.4386p ps=3.26u pd=3.26u ; one finger, 1:1

* PMOS reference and the 2 uA source into the pump sink reference
xppref_cascode pref pcas ppref_mid vdd sg13_lv_pmos w=2.11u l=1u as=0.7174p ad=0.7174p ps=4.9u pd=4.9u ; pump source cascode finger
xppref_source ppref_mid pref vdd vdd sg13_lv_pmos w=4.61u l=2u as=1.567p ad=1.567p ps=9.9u pd=9.9u ; same finger as the pump source devices
xppn_cascode ipn pcas ppn_mid vdd sg13_lv_pmos w=2.11u l=1u as=0.7174p ad=0.7174p ps=4.9u pd=4.9u ; one finger, 1:1
xppn_source ppn_mid pref vdd vdd sg13_lv_pmos w=4.61u l=2u as=1.567p ad=1.567p ps=9.9u pd=9.9u ; one finger, 1:1

* cascode gate generators
* Each cascode gate comes from a cascode replica at the pump density stacked on rppd (0.15 V under ncas, 0.2 V under pcas), and that drop sets the Vds of every source below a cascode.
* The generators draw their current from ibias through xpcas_sink, not through any cascode, so the network cannot rest with its cascodes off.
xrpcas vdd pcas_top vss rppd w=0.5u l=192.3u b=0 ; 100 kOhm, 2 uA gives 0.2 V
xpcas_diode pcas pcas pcas_top vdd sg13_lv_pmos w=1.05u l=1u as=0.357p ad=0.357p ps=2.78u pd=2.78u ; half a cascode finger at 1 uA
xpcas_sink pcas ibias vss vss sg13_lv_nmos w=0.65u l=2u as=0.221p ad=0.221p ps=1.98u pd=1.98u ; half a source finger, uncascoded because 1 uA need not be exact
xncas_source ncas pcas pcas_top vdd sg13_lv_pmos w=1.05u l=1u as=0.357p ad=0.357p ps=2.78u pd=2.78u ; copy of the pcas diode, 1 uA
xncas_diode ncas ncas ncas_bottom vss sg13_lv_nmos w=4.13u l=3u as=1.404p ad=1.404p ps=8.94u pd=8.94u ; half a cascode finger at 1 uA
xrncas ncas_bottom vss vss rppd w=0.5u l=288.5u b=0 ; 150 kOhm, 1 uA gives 0.15 V, which leaves the sink cascode saturated at 0.30 V

* wire loads
xwire_ibias ibias vss cparasitic c=5f
xwire_ncas ncas vss cparasitic c=5f
xwire_pcas pcas vss cparasitic c=5f
xwire_pref pref vss cparasitic c=3f

.ends lf_bias
