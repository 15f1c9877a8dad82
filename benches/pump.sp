* pump: charge-pump up/down mismatch, idle and disabled leakage, DC

.param vdd=1.2 vout=0.4 isel=0
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/lf_bias.spice
.include ../cells/lf_pump.spice

* feed supply and reference current
vsupply vdd 0 {vdd}
ireference vdd ibias 2u

* load iop with an op-amp mirror diode
xopamp_diode iop iop vdd vdd sg13_lv_pmos w=3.5u l=1u as=1.19p ad=1.19p ps=7.68u pd=7.68u

* place the blocks under test
xbias vdd 0 ibias iop ipp ipn ncas pcas lf_bias
xpump vdd 0 out up dn isel pump_en ipp ipn ncas pcas lf_pump

* hold the output at vout
vhold out 0 {vout}

* drive the digital pins through kit buffers
vup up_in 0 0
vdn dn_in 0 0
visel isel_in 0 {isel*vdd}
ven pump_en_in 0 {vdd}
xbuf_up up up_in vdd 0 sg13g2_buf_1
xbuf_dn dn dn_in vdd 0 sg13g2_buf_1
xbuf_isel isel isel_in vdd 0 sg13g2_buf_1
xbuf_en pump_en pump_en_in vdd 0 sg13g2_buf_1

.control
save vhold#branch vdd

* read the supply level and the idle current
op
let high = v(vdd)
set high = "$&high"
let current = vhold#branch
set idle = "$&current"

* run up alone, then down alone
alter vup dc = $high
op
let current = -vhold#branch
set i_up = "$&current"
alter vup dc = 0
alter vdn dc = $high
op
let current = vhold#branch
set i_dn = "$&current"

* return to idle, enabled, from a DN pulse
alter vdn dc = 0
op
let current = vhold#branch
set idle_after = "$&current"

* disable, with up and dn both high, then both low
alter ven dc = 0
alter vup dc = $high
alter vdn dc = $high
op
let current = vhold#branch
set leak_high = "$&current"
alter vup dc = 0
alter vdn dc = 0
op
let current = vhold#branch
set leak_low = "$&current"

* report, with leakage positive when sourced into out
let i_up = $i_up
let i_dn = $i_dn
let mismatch = 100 * (i_up - i_dn) / ((i_up + i_dn) / 2)
let leak = $leak_high
if abs($leak_low) > abs($leak_high)
  let leak = $leak_low
end
let i_up_ua = i_up * 1e6
let i_dn_ua = i_dn * 1e6
let leak_pa = leak * 1e12
let idle = $idle
if abs($idle_after) > abs($idle)
  let idle = $idle_after
end
let idle_pa = idle * 1e12
echo "i_up_ua = $&i_up_ua"
echo "i_dn_ua = $&i_dn_ua"
echo "mismatch_pct = $&mismatch"
echo "leak_pa = $&leak_pa"
echo "idle_pa = $&idle_pa"
.endc

.end
