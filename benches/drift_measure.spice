* drift_measure: leakage into n and its drift on C_az
* The deck places the circuit on n, x and vout and gives vhold and reference. Drift is the leakage
* current into n over C_az alone, because the loop keeps n still in TRACK and the charge crosses C_az.

.param dc_path=1e12 ac_ground=1

* hold x at the reference, AC drive of the C_az run
vx_hold x 0 dc {reference} ac 0

* DC-only path from vout to n with its current sense
vshift_n vout shift_n {vhold-reference}
lpath_n shift_n sense_n {dc_path}
vsense_n sense_n n 0

* AC ground of n
* The 1 F capacitor is open at DC and grounds n in the AC run, so it carries the current of C_az from
* the driven x and nothing of the other capacitance on n.
cground_n n ground_n {ac_ground}
vground_n ground_n 0 0

.control
save vout n x vsense_n#branch vground_n#branch

* read the leakage at the operating point
op
let leak = -vsense_n#branch
let held = @vshift_n[dc] + @vx_hold[dc]
let vout_error = abs(v(vout) - held)
set leak = "$&leak"
set vout_error = "$&vout_error"
echo "vout_op = $&v(vout)"
echo "n_op = $&v(n)"

* read C_az from x to the grounded n
echo "C_az run"
alter vx_hold acmag = 1
ac lin 1 10k 10k
let caz = imag(vground_n#branch / v(x)) / (2 * pi * real(frequency))

* report, or void the figures when vout is off vhold or nothing joins x to n
* A void run prints no figure, so a row on it fails. The leakage stands without C_az.
if $vout_error gt 0.02
  echo "vout is off vhold by more than 20 mV: the operating point is void"
else
  let leak_pa = $leak * 1e12
  echo "leak_pa = $&leak_pa"
  if caz lt 0.1p
    echo "under 0.1 pF from x to n: C_az is missing and the drift is void"
  else
    let rate = $leak / caz
    let caz_pf = caz * 1e12
    echo "caz_pf = $&caz_pf"
    echo "drift_mv_per_ms = $&rate"
    if abs(rate) gt 1e-9
      let track_max_us = 0.3m / abs(rate) * 1e6
      echo "track_max_us = $&track_max_us"
    else
      echo "no drift, so TRACK has no limit"
    end
  end
end
.endc
