* lf_filter: zero resistor, integrating and hold capacitors
.subckt lf_filter vdd vss x t tp rsel sr sr_b byp byp_b

* integrating capacitor, 4 x 7.5 pF, bottom plates on the summing node
xci1 ci x cap_cmim w=70.7u l=70.7u ; C_I = 30 pF sets the integrator gain with the pump current
xci2 ci x cap_cmim w=70.7u l=70.7u
xci3 ci x cap_cmim w=70.7u l=70.7u
xci4 ci x cap_cmim w=70.7u l=70.7u

* proportional path capacitor
xcp t x cap_cmim w=36.5u l=36.5u ; C_p = 2 pF, the pole at 15 times the zero

* summing-node capacitor
* Holds x within about 0.1 V while a 16 uA pulse outruns the op-amp, so the pump keeps its compliance.
xcx x vss cap_cmim w=48.3u l=48.3u ; 3.5 pF

* zero resistor, two equal halves of 650 kOhm
xrz1 ci rmid vss rppd w=0.5u l=1250u ; 2500 squares at 260 Ohm
xrz2 rmid tp vss rppd w=0.5u l=1250u

* rsel switch across the second half
* Long channel because both ends sit at vctrl, 0.4 to 0.8 V; 20 kOhm is under 3% of the half.
* It is open whenever S_r is, because in HOLD both its ends lie on the held island, and a gate held
* on there leaks into it (1.24 mV in 50 us at 85 C on the fast corner, 0.4 V held).
xrsn rmid rsel_on tp vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsp rmid rsel_on_b tp vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Gate it with rsel AND sr
xrsel_nand_n1 rsel_on_b rsel rsel_stack vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; series pair, twice the inverter NMOS
xrsel_nand_n2 rsel_stack sr vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; series pair, twice the inverter NMOS
xrsel_nand_p1 rsel_on_b rsel vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the PMOS switch gate, as the lf_phases drivers do
xrsel_nand_p2 rsel_on_b sr vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the PMOS switch gate, as the lf_phases drivers do
xrsel_on_n rsel_on rsel_on_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives the NMOS switch gate only
xrsel_on_p rsel_on rsel_on_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for mobility

* S_r, between t' and t
* Small: its channel charge lands on C_I at hold entry, and 34 kOhm in series with R_z is about 5% of
* the half at the slow corner.
xsrn tp sr t vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsrp tp sr_b t vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* S_b, across R_z in PUMP_OFF and in the second half of WAKE
* It lets t and C_I share the charge that S_t left on C_p within about 0.4 us, so the wake step no
* longer waits on R_z C_p. The series resistor keeps a zero in the loop while S_b is closed, and
* both ends sit on the held island in HOLD.
xsbn ci byp bmid vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsbp ci byp_b bmid vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrb bmid tp vss rppd w=0.5u l=288u ; 150 kOhm, 65 degrees of loop margin or more while S_b is closed
.ends lf_filter
