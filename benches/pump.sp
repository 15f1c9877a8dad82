* pump: charge-pump up/down mismatch, idle and disabled leakage, DC

.param vdd=1.2 vout=0.4 isel=0
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include pump_fixture.spice

* hold up and dn low until the control section moves them
vup up_in 0 0
vdn dn_in 0 0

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
