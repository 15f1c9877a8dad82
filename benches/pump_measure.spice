* pump_measure: UP and DN current, output resistance, idle and disabled leakage, DC
* The deck holds out with vhold, buffers up, dn and pump_en from vup, vdn and ven, and gives vdd.
* Currents are positive when sourced into out, and the resistances come from out 5 mV either side.

.control
save vhold#branch vdd out

* read the supply level and the idle current
op
let high = v(vdd)
set high = "$&high"
let below = v(out) - 5m
set below = "$&below"
let above = v(out) + 5m
set above = "$&above"
let current = vhold#branch
set idle = "$&current"

* run up alone, at out and 5 mV either side
alter vup dc = $high
dc vhold $below $above 5m
let current = -vhold#branch
let middle = current[1]
set i_up = "$&middle"
let slope = (current[2] - current[0]) / 10m
set g_up = "$&slope"

* run down alone the same way
alter vup dc = 0
alter vdn dc = $high
dc vhold $below $above 5m
let current = vhold#branch
let middle = current[1]
set i_dn = "$&middle"
let slope = (current[0] - current[2]) / 10m
set g_dn = "$&slope"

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
let rout_up = 1 / $g_up / 1e6
let rout_dn = 1 / $g_dn / 1e6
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
echo "rout_up_mohm = $&rout_up"
echo "rout_dn_mohm = $&rout_dn"
echo "leak_pa = $&leak_pa"
echo "idle_pa = $&idle_pa"
.endc
