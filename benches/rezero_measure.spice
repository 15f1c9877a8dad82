* rezero_measure: control-voltage step of each re-zero pass and the worst of them
* The deck gives vdd, vctrl, ready and pump_on and a transient that spans three passes, with up and
* dn low. A pass runs from a fall of pump_on to its next rise. Its step is vctrl 10 ns before that
* rise minus vctrl 10 ns before the fall, read as the wake testbench reads its wake step. ready must
* stay high from the first pass to the end of the third.

.control
save vdd vctrl ready pump_on
run
let vth = v(vdd)[0] / 2

* find each pass and read vctrl before it and before TRACK returns
* A failed measure keeps the value that it had, so every time starts at -1 and stays there when
* the run holds no such pass.
let found = 0
let tsearch = 0
foreach pass 1 2 3
  let toff = -1
  let ton = -1
  if found eq $pass - 1
    meas tran toff when v(pump_on)=$&vth fall=1 td=$&tsearch
  end
  if toff gt 10n
    meas tran ton when v(pump_on)=$&vth rise=1 td=$&toff
  end
  if ton gt 0
    let tbefore = toff - 10n
    let tafter = ton - 10n
    meas tran vbefore find v(vctrl) at=$&tbefore
    meas tran vafter find v(vctrl) at=$&tafter
    let step$pass = 1000 * (vafter - vbefore)
    let toff$pass = toff
    let ton$pass = ton
    let tsearch = ton
    let found = found + 1
  end
end

* check ready and report, or void every figure
if found lt 3
  echo "the run holds fewer than three re-zero passes: the steps are void"
else
  let tfirst = toff1 - 10n
  let ready_min = -1
  meas tran ready_min min v(ready) from=$&tfirst to=$&ton3
  if ready_min lt vth
    echo "ready fell during the re-zero passes: the steps are void"
  else
    let worst = step1
    if abs(step2) gt abs(worst)
      let worst = step2
    end
    if abs(step3) gt abs(worst)
      let worst = step3
    end
    let track = 1e6 * (toff2 - ton1)
    echo "step1_mv = $&step1"
    echo "step2_mv = $&step2"
    echo "step3_mv = $&step3"
    echo "step_mv = $&worst"
    echo "track_us = $&track"
  end
end
.endc
