* lf_opamp_core: PMOS-input two-stage Miller op-amp
.subckt lf_opamp_core vdd vss inp inn out iop

* bias mirror from iop
* Each member is a whole number of 1 uA units of 6.43 um, because the kit's PMOS model leaves its
* range on fingers wider than about 15 um and carries far too little current there.
xmref iop iop vdd vdd sg13_lv_pmos w=6.43u l=2u m=2 as=2.186p ad=2.186p ps=13.54u pd=13.54u ; diode for the 2 uA from lf_bias, gm/ID 18, L 2 um for output resistance
xmbp vb iop vdd vdd sg13_lv_pmos w=6.43u l=2u m=2 as=2.186p ad=2.186p ps=13.54u pd=13.54u ; 2 units of xmref

* filtered gate line of the tail and the load
* The tail and xm7 copy iop 12 and 16 times, so the noise of xmref and lf_bias would reach the pair
* and the output at that gain. The rppd and the gates of the two mirrors form a pole near 170 kHz.
xrf iop ib vss rppd w=0.5u l=384.6u ; 200 kOhm, no DC current through it
xmtail tail ib vdd vdd sg13_lv_pmos w=6.43u l=2u m=24 as=2.186p ad=2.186p ps=13.54u pd=13.54u ; 24 uA sets the pair's gm for the noise at 1 MHz

* input pair
* The bulk is tied to the common source to keep the tail saturated at the slow corner.
* Flicker noise falls with gate area and the gate current into n grows with it, so the pair has three
* times the area of a 2.97 by 1 um pair, and C_az is three times as large. L = 0.5 um leaks least for
* that area: a longer gate needs more Vsg, a shorter one more overlap.
xm1 d1 inn tail tail sg13_lv_pmos w=4.46u l=0.5u m=8 as=1.516p ad=1.516p ps=9.6u pd=9.6u ; gm/ID 21, 17.8 um2 of gate
xm2 d2 inp tail tail sg13_lv_pmos w=4.46u l=0.5u m=8 as=1.516p ad=1.516p ps=9.6u pd=9.6u ; same as xm1, own instance for the common centroid

* cascoded mirror load
xm3c d1 vb a1 vss sg13_lv_nmos w=1u l=1u m=12 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gm/ID 18, 1 uA per finger as in xmbias
xm4c d2 vb a2 vss sg13_lv_nmos w=1u l=1u m=12 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as xm3c
xm3 a1 d1 vss vss sg13_lv_nmos w=4.55u l=3u as=1.547p ad=1.547p ps=9.78u pd=9.78u ; gm/ID 7, a third of the pair's gm, d1 near d2 for a systematic offset under 1 mV
xm4 a2 d1 vss vss sg13_lv_nmos w=4.55u l=3u as=1.547p ad=1.547p ps=9.78u pd=9.78u ; same as xm3

* second stage
xm6 e d2 vss vss sg13_lv_nmos w=3.73u l=1u m=2 as=1.268p ad=1.268p ps=8.14u pd=8.14u ; 32 uA at gm/ID 10, p2 above the crossover and d2 high enough for xm4c
xm6c out vb e vss sg13_lv_nmos w=1u l=1u m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gm/ID 18, 1 uA per finger as in xmbias
xm7 out ib vdd vdd sg13_lv_pmos w=6.43u l=2u m=32 as=2.186p ad=2.186p ps=13.54u pd=13.54u ; 32 uA lifts the output at 2 V/us into C_c and 3 pF

* Miller compensation
xrz d2 cz vss rppd w=0.5u l=12.02u ; 6.25 kOhm, 2 / gm6, zero near the unity-gain frequency
xcc cz out cap_cmim w=72.11u l=72.11u ; 7.8 pF, the largest at which the output rises 2 V/us at the fast corner, outside the filter's MIM budget

* cascode gate bias
* vb sits 0.24 V of rppd above a diode at the cascodes' density, which sets Vds of xm3, xm4 and xm6.
xrbias vb nb vss rppd w=0.5u l=230.8u ; 120 kOhm at 2 uA
xmbias nb nb vss vss sg13_lv_nmos w=1u l=1u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gm/ID 18, 1 uA per finger
.ends lf_opamp_core
