* loop margin: zero resistor and filter capacitors of lf_filter in TRACK

.include corner.lib
.include cell.spice

* drive the supply and the switch gates, S_r on and S_b off as in TRACK
vsupply vdd 0 {supply}
vsr sr 0 {supply}
vsr_b sr_b 0 0
vbyp byp 0 0
vbyp_b byp_b 0 {supply}
vrsel1 rsel1 0 0
vrsel0 rsel0 0 0

* hold the summing node at vref and the output in the middle of its range
vx x 0 dc 0.4 ac 1
vt t 0 dc 0.6
xfilter vdd 0 x t tp rsel1 rsel0 sr sr_b byp byp_b lf_filter

* inject a test current between C_I and R_z
* ngspice flattens the cell before it connects this source, so the inner node is reachable as xfilter.ci.
itest 0 xfilter.ci dc 0

.control
save vdd t tp xfilter.ci vt#branch

* read the supply level
op
let high = v(vdd)
set high = "$&high"

* drive 20 nA each way through R_z at rsel codes 0, 1 and 2
* Two signs cancel the switch leakage into the node.
foreach pass 0 1 2
  if $pass = 1
    alter vrsel0 dc = $high
  end
  if $pass = 2
    alter vrsel0 dc = 0
    alter vrsel1 dc = $high
  end
  alter itest dc = 20e-9
  op
  let z_plus = v(xfilter.ci) - v(tp)
  let loop_plus = v(xfilter.ci) - v(t)
  let current_plus = vt#branch
  set z_plus = "$&z_plus"
  set loop_plus = "$&loop_plus"
  set current_plus = "$&current_plus"
  alter itest dc = -20e-9
  op
  let z_swing = $z_plus - (v(xfilter.ci) - v(tp))
  let loop_swing = $loop_plus - (v(xfilter.ci) - v(t))
  let arrived = ($current_plus - vt#branch) / 40e-9
  set z_swing_$pass = "$&z_swing"
  set loop_swing_$pass = "$&loop_swing"
  set arrived_$pass = "$&arrived"
end

* read the capacitance from x to t at 10 Hz, S_r on, then off
* At 10 Hz the reactance of C_I exceeds R_z by 400 times, so R_z moves the reading by under 1e-5.
alter vrsel1 dc = 0
alter itest dc = 0
ac lin 1 10 10
let both = imag(i(vt)) / (2 * pi * 10)
set both = "$&both"
alter vsr dc = 0
alter vsr_b dc = $high
ac lin 1 10 10
let proportional = imag(i(vt)) / (2 * pi * 10)
set proportional = "$&proportional"

* report the figures
let rz_rsel0_ohm = $z_swing_0 / 40e-9
let rz_rsel1_ohm = $z_swing_1 / 40e-9
let rloop_rsel0_ohm = $loop_swing_0 / 40e-9
let rloop_rsel1_ohm = $loop_swing_1 / 40e-9
let rz_rsel2_ohm = $z_swing_2 / 40e-9
let rloop_rsel2_ohm = $loop_swing_2 / 40e-9
let ci_f = $both - $proportional
let cp_f = $proportional
* The whole test current must leave through t, or it never reached C_I's node.
if abs($arrived_0 - 1) gt 0.01 or abs($arrived_1 - 1) gt 0.01 or abs($arrived_2 - 1) gt 0.01
  echo "share of the test current reaching t: $arrived_0, $arrived_1 and $arrived_2 at rsel 0, 1 and 2, so the resistances are void"
else
  echo "rz_rsel0_ohm = $&rz_rsel0_ohm"
  echo "rz_rsel1_ohm = $&rz_rsel1_ohm"
  echo "rloop_rsel0_ohm = $&rloop_rsel0_ohm"
  echo "rloop_rsel1_ohm = $&rloop_rsel1_ohm"
  echo "rz_rsel2_ohm = $&rz_rsel2_ohm"
  echo "rloop_rsel2_ohm = $&rloop_rsel2_ohm"
end
echo "ci_f = $&ci_f"
echo "cp_f = $&cp_f"
.endc

.end
