* lf_filter: zero resistor, integrating and hold capacitors
.subckt lf_filter vdd vss x t tp rsel1 rsel0 sr sr_b byp byp_b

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

* zero resistor, four equal quarters of 650 kOhm
* Code 0 shorts the last two quarters (1.3 MOhm), code 1 the last three (0.65 MOhm), and codes 2 and 3
* keep all four (2.6 MOhm).
xrz1 ci r1 vss rppd w=0.5u l=1250u ; 2500 squares at 260 Ohm
xrz2 r1 r2 vss rppd w=0.5u l=1250u
xrz3 r2 r3 vss rppd w=0.5u l=1250u
xrz4 r3 tp vss rppd w=0.5u l=1250u

* rsel switches
* Each is open whenever S_r is, because in HOLD both its ends lie on the held island, and a gate held
* on there leaks into it (1.24 mV in 50 us at 85 C on the fast corner, 0.4 V held). The switch of code
* 0 opens at every hold entry, so both are small: with L = 1 um and 1 and 2 um widths, its charge
* moved the wake step at 0.8 V by 0.22 mV at typical.
xrs0n r2 rsel_zero tp vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; W/L of 1 and 2 as before, about 20 kOhm, 3% of a quarter
xrs0p r2 rsel_zero_b tp vdd sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xrs1n r1 rsel_one tp vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrs1p r1 rsel_one_b tp vdd sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Decode rsel and gate it with sr
xrsel1_inv_n rsel1_b rsel1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum logic pull-down
xrsel1_inv_p rsel1_b rsel1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for mobility
xrsel0_inv_n rsel0_b rsel0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrsel0_inv_p rsel0_b rsel0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xrsel_zero_nand_n1 rsel_zero_b rsel1_b rsel_zero_stack vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; series trio, three times the inverter NMOS
xrsel_zero_nand_n2 rsel_zero_stack rsel0_b rsel_zero_stack2 vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xrsel_zero_nand_n3 rsel_zero_stack2 sr vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xrsel_zero_nand_p1 rsel_zero_b rsel1_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the PMOS switch gate, as the lf_phases drivers do
xrsel_zero_nand_p2 rsel_zero_b rsel0_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsel_zero_nand_p3 rsel_zero_b sr vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsel_zero_inv_n rsel_zero rsel_zero_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives the NMOS switch gate only
xrsel_zero_inv_p rsel_zero rsel_zero_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for mobility
xrsel_one_nand_n1 rsel_one_b rsel1_b rsel_one_stack vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xrsel_one_nand_n2 rsel_one_stack rsel0 rsel_one_stack2 vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xrsel_one_nand_n3 rsel_one_stack2 sr vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xrsel_one_nand_p1 rsel_one_b rsel1_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsel_one_nand_p2 rsel_one_b rsel0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsel_one_nand_p3 rsel_one_b sr vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsel_one_inv_n rsel_one rsel_one_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrsel_one_inv_p rsel_one rsel_one_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* S_r, between t' and t
* Small: its channel charge lands on C_I at hold entry, and 34 kOhm in series with R_z is about 5% of
* 650 kOhm at the slow corner.
xsrn tp sr t vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsrp tp sr_b t vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* S_b, across R_z in PUMP_OFF and in the second half of WAKE
* It lets t and C_I share the charge that S_t left on C_p within about 0.4 us, so the wake step no
* longer waits on R_z C_p. The series resistor keeps a zero in the loop while S_b is closed, and
* both ends sit on the held island in HOLD.
xsbn ci byp bmid vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsbp ci byp_b bmid vdd sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest, so that its channel charge on C_I's node at TRACK entry balances the NMOS's over 0.4 to 0.8 V
xrb bmid tp vss rppd w=0.5u l=288u ; 150 kOhm, 65 degrees of loop margin or more while S_b is closed
.ends lf_filter
