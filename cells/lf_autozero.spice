* lf_autozero: offset capacitor and loop switches
.subckt lf_autozero vdd vss x n vout t vref az az_b sx sx_b st st_b

* offset storage
xcaz n x cap_cmim w=36.5u l=36.5u ; C_az = 2 pF, kT/C of 45 uV rms, the rest of the MIM budget went to x

* S_az, op-amp into unity feedback
* Shortest channel of the range, so that the charge it leaves on n at wake is small; 5.5 kOhm at 0.40 V
* on the slow corner against 10 kOhm. It has no dummy on n, because a dummy held on through TRACK
* leaks about 110 pA of gate current into C_az at 85 C on the fast corner.
xsaz n az vout vss sg13_lv_nmos w=0.6u l=0.3u as=0.2p ad=0.2p ps=1.88u pd=1.88u

* S_x, summing node to the reference
xsx x sx vref vss sg13_lv_nmos w=0.8u l=0.4u as=0.27p ad=0.27p ps=2.28u pd=2.28u ; 5.5 kOhm at 0.40 V on the slow corner
xdx x sx_b x vss sg13_lv_nmos w=0.4u l=0.4u as=0.14p ad=0.14p ps=1.48u pd=1.48u

* S_t, op-amp output to the control node
* 10 kOhm worst over 0.4 to 0.8 V on the slow corner against 20 kOhm; long channel, see the headroom budget.
xstn vout st t vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xstp vout st_b t vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends lf_autozero
