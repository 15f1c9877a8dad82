* x_leakage_measure: current into the summing node, pump enabled and idle, then disabled
* The deck places the pump's output on x_pump and lf_autozero's x on x_switches, buffers the pump
* enable from enable_in, and gives vdd and reference. Currents are positive into x.

* hold x at the reference, sense each share, drive the enable
vx_hold x 0 {reference}
vsense_pump x_pump x 0
vsense_switches x_switches x 0
venable enable_in 0 {vdd}

.control
save vx_hold#branch vsense_pump#branch vsense_switches#branch

* read the enabled, idle state
op
let current = vx_hold#branch * 1e12
set idle = "$&current"
let current = vsense_pump#branch * 1e12
set pump_idle = "$&current"
let current = vsense_switches#branch * 1e12
set switches_idle = "$&current"

* read the disabled state
* Every plot is dropped first, so that an operating point that fails leaves no old value to read.
destroy all
alter venable dc = 0
op
let current = vx_hold#branch * 1e12
set disabled = "$&current"
let current = vsense_pump#branch * 1e12
set pump_disabled = "$&current"
let current = vsense_switches#branch * 1e12
set switches_disabled = "$&current"

* check that every read exists and that each share has a circuit
* A sense with no circuit behind it carries exactly nothing, while any junction or gate carries some
* current, so an exact zero means that the deck left that share out.
set void = 0
foreach read "$idle" "$pump_idle" "$switches_idle" "$disabled" "$pump_disabled" "$switches_disabled"
  strcmp missing "$read" ""
  if $missing = 0
    set void = 1
  end
end
if $void = 1
  echo "an operating point failed: the figures are void"
else
  if $pump_idle = 0 | $pump_disabled = 0
    echo "no current from x_pump: the pump is missing and the figures are void"
    set void = 1
  end
  if $switches_idle = 0 | $switches_disabled = 0
    echo "no current from x_switches: lf_autozero is missing and the figures are void"
    set void = 1
  end
end

* report the larger total of the two states, and each share
if $void = 0
  let worst = $idle
  if abs($disabled) > abs($idle)
    let worst = $disabled
  end
  echo "idle_pa = $idle"
  echo "disabled_pa = $disabled"
  echo "pump_idle_pa = $pump_idle"
  echo "pump_disabled_pa = $pump_disabled"
  echo "autozero_idle_pa = $switches_idle"
  echo "autozero_disabled_pa = $switches_disabled"
  echo "x_leak_pa = $&worst"
end
.endc
