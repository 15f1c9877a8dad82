* lf_autozero: offset capacitor and loop switches
.subckt lf_autozero vdd vss x n vout t vref az sx st st_b

* offset storage
* Leakage into n while tracking moves the stored offset at I / C_az, mostly the gate current of the
* op-amp's input pair. C_az grew with the pair's gate area, three times each, so that the drift stays
* under 2 mV/ms at the fast corner. It lies outside the filter's 40 pF budget.
xcaz n x cap_cmim w=126.5u l=126.5u ; C_az = 24 pF, 1.7 mV/ms at the fast corner with the schematic pair, 21.6 pF there

* S_az, op-amp into unity feedback
* Shortest channel of the range, so that the charge it leaves on n at wake is small. Its width is
* twice the narrowest, because S_az and C_az place a pole in the auto-zero feedback. It did not grow
* with C_az: the pole fell three times lower, and the loop still keeps 76 degrees on the fast corner.
* It has no dummy on n, because a dummy held on through TRACK leaks about 110 pA of gate current into
* C_az at 85 C on the fast corner.
xsaz n az vout vss sg13_lv_nmos w=1.2u l=0.3u as=0.41p ad=0.41p ps=3.08u pd=3.08u ; 3.4 kOhm at 0.40 V on the slow corner

* S_x, summing node to the reference
* No dummy on x, because a dummy sits on through TRACK and its gate leaks into x, 113 pA at 85 C on the
* fast corner for a half-size dummy. S_x alone leaves at most 0.9 fC on x at wake, which ends on C_I and
* C_p, about 0.03 mV.
xsx x sx vref vss sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; narrowest at 0.3 um for 10 kOhm at 0.40 V on the slow corner (9.1 kOhm), the least charge and edge on x

* S_t, op-amp output to the control node
* The channel charge that S_t leaves on t when it opens stays in C_p through HOLD and returns at
* wake, so the channel is as short as the slow corner allows for 20 kOhm over 0.4 to 0.8 V.
xstn vout st t vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstp vout st_b t vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends lf_autozero
