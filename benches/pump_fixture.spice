* pump_fixture: lf_bias and lf_pump with the output held at vout
.include sg13g2_stdcell.spice
.include ../cells/lf_bias.spice
.include ../cells/lf_pump.spice

* feed supply and reference current
vsupply vdd 0 {vdd}
ireference vdd ibias 2u

* load iop with an op-amp mirror diode
xopamp_diode iop iop vdd vdd sg13_lv_pmos w=3.5u l=1u as=1.19p ad=1.19p ps=7.68u pd=7.68u

* place the blocks under test
xbias vdd 0 ibias iop ipp ncas pcas lf_bias
xpump vdd 0 out up dn isel1 isel0 pump_en ipp ncas pcas lf_pump

* hold the output at vout
vhold out 0 {vout}

* drive the digital pins through kit buffers
* The deck gives the sources up_in and dn_in.
* isel is the range code: 0 for 4 uA, 1 for 16 uA, 2 and 3 for 1 uA
visel1 isel1_in 0 {floor(isel/2)*vdd}
visel0 isel0_in 0 {(isel-2*floor(isel/2))*vdd}
ven pump_en_in 0 {vdd}
xbuf_up up up_in vdd 0 sg13g2_buf_1
xbuf_dn dn dn_in vdd 0 sg13g2_buf_1
xbuf_isel1 isel1 isel1_in vdd 0 sg13g2_buf_1
xbuf_isel0 isel0 isel0_in vdd 0 sg13g2_buf_1
xbuf_en pump_en pump_en_in vdd 0 sg13g2_buf_1
