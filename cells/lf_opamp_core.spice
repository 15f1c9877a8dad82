* lf_opamp_core: PMOS-input two-stage Miller op-amp
.subckt lf_opamp_core vdd vss inp inn out iop

* bias mirror from iop
* Each member is a whole number of 1 uA units of 6.43 um, because the kit's PMOS model leaves its
* range on fingers wider than about 15 um and carries far too little current there.
xmref iop iop vdd vdd sg13_lv_pmos w=6.43u l=2u m=2 as=2.186p ad=2.186p ps=13.54u pd=13.54u ; diode for the 2 uA from lf_bias, gm/ID 18, L 2 um for output resistance
xmtail tail iop vdd vdd sg13_lv_pmos w=6.43u l=2u m=8 as=2.186p ad=2.186p ps=13.54u pd=13.54u ; 8 uA gives 3.2 V/us into C_c

* input pair
* The bulk is tied to the common source to keep the tail saturated at the slow corner.
xm1 d1 inn tail tail sg13_lv_pmos w=2.97u l=1u m=2 as=1.010p ad=1.010p ps=6.62u pd=6.62u ; gm/ID 13.7, 3.5 MHz with C_c
xm2 d2 inp tail tail sg13_lv_pmos w=2.97u l=1u m=2 as=1.010p ad=1.010p ps=6.62u pd=6.62u ; same as xm1, own instance for the common centroid

* cascoded mirror load
xm3c d1 vb a1 vss sg13_lv_nmos w=1u l=1u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gm/ID 18, 1 uA per finger as in xmbias
xm4c d2 vb a2 vss sg13_lv_nmos w=1u l=1u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as xm3c
xm3 a1 d1 vss vss sg13_lv_nmos w=1.8u l=2u as=0.612p ad=0.612p ps=4.28u pd=4.28u ; gm/ID 10, Vgs high enough to keep xm3c saturated
xm4 a2 d1 vss vss sg13_lv_nmos w=1.8u l=2u as=0.612p ad=0.612p ps=4.28u pd=4.28u ; same as xm3

* second stage
xm6 e d2 vss vss sg13_lv_nmos w=2.8u l=1u m=2 as=0.952p ad=0.952p ps=6.28u pd=6.28u ; 24 uA at gm/ID 10, p2 above the crossover and d2 high enough for xm4c
xm6c out vb e vss sg13_lv_nmos w=1u l=1u m=24 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gm/ID 18, 1 uA per finger as in xmbias
xm7 out iop vdd vdd sg13_lv_pmos w=6.43u l=2u m=24 as=2.186p ad=2.186p ps=13.54u pd=13.54u ; 24 units of xmref

* Miller compensation
xrz d2 cz vss rppd w=0.5u l=12.8u ; 6.7 kOhm near 1.6 / gm6, zero in the left half-plane
xcc cz out cap_cmim w=40.8u l=40.8u ; 2.5 pF, what the filter leaves of the 40 pF MIM budget

* cascode gate bias
* vb sits 0.24 V of rppd above a diode at the cascodes' density, which sets Vds of xm3, xm4 and xm6.
xmbp vb iop vdd vdd sg13_lv_pmos w=6.43u l=2u m=2 as=2.186p ad=2.186p ps=13.54u pd=13.54u ; 2 units of xmref
xrbias vb nb vss rppd w=0.5u l=230.8u ; 120 kOhm at 2 uA
xmbias nb nb vss vss sg13_lv_nmos w=1u l=1u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gm/ID 18, 1 uA per finger
.ends lf_opamp_core
