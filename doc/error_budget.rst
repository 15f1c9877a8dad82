Error budget of the wake step
=============================

The wake step is the change of vctrl from the end of TRACK to the end of WAKE, across a 50 us hold. The
model in model/wake.py splits it into the terms below, each from block simulations that the model bench runs
at the same corner on the same netlists as the sign-off: the extracted op-amp core and the schematics of the
other cells. The transistor figure beside each row is the whole circuit with its sequencer (the wake
testbench, nominal, no mismatch), run by the same command. Both come from ``make budget``, which runs
``signoff sim signoff/azlf.toml model`` at each corner. The table below comes from one ``make budget``
run on 2026-12-21 (22:48 UTC) on the circuits of this release, with the low-noise op-amp core, the
third range and the sequencer co-simulated on Verilator.

How the terms arise
-------------------

Charge on the summing node x is kept from the moment S_x opens at wake, and the loop holds x while S_t is
closed. The wake step is therefore the charge that the switches put on x in those windows, spread over
C_p + C_I (32 pF), plus what the auto-zero leaves on x, plus the leakage of the held nodes.

Residual offset
  x settles at vref plus the residual offset after each auto-zero: the op-amp's input error at the held
  level against its error at vref (finite gain), and the step that S_az leaves on n when it opens, scaled
  by the capacitance on n over C_az. Both auto-zeros of the wake testbench leave the same residual, and t
  and the C_I island follow x when S_x pulls it to vref, so only the part that x's capacitance to ground
  (3.2 pF) and t's load (0.5 pF) keep from following remains, about 12% of the offset.

Injection
  What the switches leave on t and the C_I island at hold entry (S_r and S_b, then S_t), from
  model/decks/entry.sp, where the real op-amp drives t, and the charge that S_x puts on x at wake and S_r
  and S_b when they close, from model/decks/charge.sp, where an ideal integrator holds x. The charge
  deck's own steady leakage into x is taken out, because the pump leakage term counts leakage over WAKE
  alone.

Relaxation
  What remains at the read of the gap between t and the island when S_r and S_b close, through 150 kOhm
  in about 0.3 us. It is under 0.1 uV at every corner.

Droop
  Leakage into the island and into t over the 50 us of HOLD, each weighted by the share of a move of x that
  the node follows.

Pump leakage
  Leakage into x over WAKE from the disabled pump and the off switches, which the loop moves onto vctrl.
  The steered pump and lf_autozero put about 17 pA into x at 85 C on the fast corner, under 4 uV over
  WAKE.

Drift
  Leakage into n moves x while the loop tracks. It acts for 25 us between the first wake of the testbench
  and the second hold entry, and for 6.25 us before the read.

Noise is left out of the sum, because ngspice's transient is noiseless. The integrated noise on n in HOLD
is what S_az samples at each wake (kT/C of C_az and the op-amp's noise in the auto-zero bandwidth). Both
auto-zeros enter the step, so the last column gives 3 sigma of the step from that noise. It is an estimate
from .noise with HOLD taken as a static circuit.

Terms at each corner and level
------------------------------

All figures are in uV. Model minus transistors is the figure that model_agreement judges at the typical
corner.

.. include:: error_budget_table.rst

Reading the budget
------------------

Injection is the largest deterministic term, and it changes with the held level, because S_t opens at
hold entry with its NMOS and PMOS unequally driven: from -0.16 mV at 0.4 V to +0.06 mV at 0.8 V at
typical. The other terms stay under 0.1 mV, and droop is largest at the fast corner and 85 C with 0.4 V
held.

The model reads 0.08 to 0.15 mV below the transistors at typical and fast, and up to 0.40 mV below them
at the slow corner with 0.8 V held. Before the low-noise core and the third range the gap was 0.054 mV at
most. It lies in the injection term and is not explained yet (design note Model: the slow corner after
the noise work).

The noise estimate, 0.18 to 0.27 mV at 3 sigma, is as large as the injection. Together with the worst
transistor figure it stays inside the 1 mV stretch limit. A transient with a seeded noise source at the
op-amp's input reads about twice the estimate at typical (``make wake-noise``, 0.50 mV at 3 sigma),
because the two readings of vctrl carry the loop's noise as well. Mismatch adds little to the wake step
(compare the wake_step row with the nominal figures above), because the offset that mismatch creates is what auto-zero removes.
