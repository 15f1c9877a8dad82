lf_opamp_core DC gain with the output held by a DC-only path
* A 1 TH inductor from out to the inverting input, through a source of vout - 0.4 V, places out at
* vout. 1 F from the inverting input to ground opens that path for AC, so the 1 Hz reading is the
* open-loop gain. A 60 dB reference amplifier in the same fixture checks the reading.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/lf_opamp_core.spice
.param vdd=1.2 vout=0.6
.param reference=0.4 dc_path=1e12 ac_ground=1 reference_gain=1000

* supply, bias current and input
vdd vdd 0 {vdd}
ibias iop 0 2u
vinp inp_src 0 dc {reference} ac 1
rinp inp_src inp 200

* op-amp under test, 3 pF load, output held at vout
xamp vdd 0 inp inn out iop lf_opamp_core
cload out 0 3p
vshift out shift {vout-reference}
lshift shift inn {dc_path}
cground inn 0 {ac_ground}

* reference amplifier in the same fixture
vref_inp ref_inp_src 0 dc {reference} ac 1
rref_inp ref_inp_src ref_inp 200
eref ref_out 0 ref_inp ref_inn {reference_gain}
cref_load ref_out 0 3p
vref_shift ref_out ref_shift {vout-reference}
lref_shift ref_shift ref_inn {dc_path}
cref_ground ref_inn 0 {ac_ground}

.control
save out inp inn inp_src ref_out ref_inp ref_inn

* check the operating point
op
let vout_set = @vshift[dc] + v(inp_src)
echo "vout_op = $&v(out)"
set void = 0
if abs(v(out) - vout_set) gt 0.01
  echo "out is not at vout: the operating point is void"
  set void = 1
end

* read the gain at 1 Hz
echo "AC run"
ac dec 10 1 10
let gain = v(out) / (v(inp) - v(inn))
let reference_reading = v(ref_out) / (v(ref_inp) - v(ref_inn))
let gain_db = db(gain[0])
let reference_db = db(reference_reading[0])
echo "reference_db = $&reference_db"

* check the reading on the reference amplifier, in size and sign
if abs(reference_db - 60) gt 0.01 | real(reference_reading[0]) lt 0
  echo "the reference amplifier reads wrong: the measurement is void"
  set void = 1
end
if real(gain[0]) lt 0
  echo "out moves against inp: the sign is wrong"
  set void = 1
end

* report, failing the figure when a check failed
if $void = 1
  let gain_db = 0
end
echo "gain_db = $&gain_db"
.endc
.end
