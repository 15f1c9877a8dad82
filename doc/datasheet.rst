Auto-zeroed loop filter
=======================

The IP is the charge pump and active loop filter of a duty-cycled clock multiplier on IHP SG13G2. The
multiplier locks to a 160 kHz reference and then sleeps while the filter holds its control voltage (vctrl)
on a 30 pF integrating capacitor. During hold the op-amp is placed in unity feedback and stores its offset
on the auto-zero capacitor C_az. The summing node therefore returns to the reference when the loop
closes again. The figure that matters to you is the wake step, which is vctrl one reference cycle after
the loop closes, minus its value when hold began. Every device is sg13_lv, and a small sequencer places
the phases against the reference clock.

::

    ibias -> [lf_bias] ==bias==> [lf_pump] <- up, dn, isel, pump_en
                                     |
                                     x ---[S_x]--- vref          (3.5 pF to vss on x)
                                     |
                  +------------------+--------------------------+
                  |                  |                +--[S_b]-150k--+
                  |                  |                |              |
                 C_az               C_p            C_I -- R_z ------ t' --[S_r]--+
                  |                  |             (lf_filter, rsel)             |
                  n                  +-------------------------------------------+-- t = vctrl -> 0.5 pF
                  |                                                              |
      vref -(+) [lf_opamp_core] --- vout -----------------------------[S_t]------+
            (-)       |
             n -------+-----[S_az]------ vout

    clk_ref, rst_n, sleep, rezero -> [lf_sequencer] -> hold, sr_on, pump_on -> [lf_phases] -> switch gates, pump_en

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 10 18 60

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - one supply for every block
   * - ibias
     - input
     - 2 uA into the pin
     - reference current, sunk by an NMOS diode
   * - vref
     - input
     - 0.40 V
     - op-amp non-inverting input and hold clamp
   * - up, dn
     - input
     - CMOS
     - phase-detector pulses, up raises vctrl
   * - isel1, isel0
     - input
     - CMOS
     - pump current code, 0 gives 4 uA, 1 gives 16 uA, 2 and 3 give 1 uA
   * - rsel1, rsel0
     - input
     - CMOS
     - zero resistor R_z code, 0 gives 1.3 MOhm, 1 gives 0.65 MOhm, 2 and 3 give 2.6 MOhm
   * - clk_ref
     - input
     - CMOS, 160 kHz
     - sequencer clock
   * - rst_n
     - input
     - CMOS
     - asynchronous reset into HOLD, on a falling edge
   * - sleep
     - input
     - CMOS
     - hold request, synchronised in the sequencer
   * - rezero
     - input
     - CMOS
     - re-zero mode, synchronised in the sequencer: while it is high, a pass through HOLD follows every
       16 cycles of TRACK
   * - vctrl
     - output
     - 0.4 to 0.8 V
     - control voltage, for a 0.5 pF load
   * - ready
     - output
     - CMOS
     - high in TRACK and through a re-zero pass; falls at once with sleep or reset and rises only with
       the pump enable, on a rising edge of clk_ref

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Parameter
     - Min
     - Typical
     - Max
     - Unit
   * - Supply vdd
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Temperature
     - -40
     - 25
     - 85
     - C
   * - Bias current into ibias
     -
     - 2
     -
     - uA
   * - Reference vref
     -
     - 0.40
     -
     - V
   * - Reference clock clk_ref
     -
     - 160
     -
     - kHz
   * - Held level of vctrl
     - 0.4
     -
     - 0.8
     - V
   * - Load on vctrl
     -
     - 0.5
     -
     - pF
   * - HOLD length
     - 12.5
     - 50
     -
     - us

The results below hold for a HOLD of 50 us. HOLD lasts at least two reference cycles, and a longer hold
adds droop at the rate of the droop figure.

Operation
---------

In TRACK the op-amp, with C_az in series with its inverting input, integrates the pump current on R_z and
C_I in parallel with C_p. An UP pulse draws current out of the summing node x, so vctrl rises. When you
assert sleep, the sequencer passes through PUMP_OFF for one cycle and enters HOLD. At hold entry S_r opens,
then S_t, then S_x closes and then S_az, with about 20 ns between edges. The op-amp then sits in unity feedback
at vref plus its offset, which C_az stores, while C_I holds the control voltage on t'. HOLD lasts as long
as sleep is high.

When you release sleep, the sequencer enters WAKE. S_az opens, then S_x, and S_t closes, so the loop
closes through C_p alone while the output slews to the held level. On the falling clock edge half a cycle
later S_r joins C_I again, together with S_b, which bypasses R_z with 150 kOhm, and with the rsel switch
of codes 0 and 1, which shorts two or three of the four quarters of R_z. One cycle after wake the sequencer returns to TRACK, raises ready and enables the pump
after S_b has opened. The pump's bias lines stay live while it is disabled, and its enable gates only the
switch decode, so enabling it moves no line. Sleep also gates the
pump enable and ready at once, so no pulse reaches the filter once sleep is high, even with a stopped
reference. Both return on a rising edge of clk_ref that enters or stays in TRACK: after a sleep that has
passed the two-flop synchroniser of sleep, on the edge that enters TRACK, which is the fourth after sleep
falls at the earliest (two synchroniser edges, then WAKE, then TRACK), and after a pulse too short for the
synchroniser, on the second at the earliest. So ready never rises while the pump is off or between
reference edges.

.. list-table::
   :header-rows: 1

   * - Phase
     - Gray code
     - Pump
     - S_r
     - S_b
     - S_t
     - S_x
     - S_az
     - ready
   * - TRACK
     - 00
     - on
     - on
     - off
     - on
     - off
     - off
     - 1
   * - PUMP_OFF
     - 01
     - off
     - on
     - on
     - on
     - off
     - off
     - 0
   * - HOLD
     - 11
     - off
     - off
     - off
     - off
     - on
     - on
     - 0
   * - WAKE
     - 10
     - off
     - off, on after half a cycle
     - as S_r
     - on
     - off
     - off
     - 0

The multiplier around the filter must meet these requirements:

- ready low must hold the phase detector and the feedback divider in reset, and its rise releases both.
  Otherwise the pump is enabled onto a phase-detector pulse that has grown through the whole hold. The
  first comparison then comes one reference cycle after TRACK begins, and that pulse carries its full
  charge (row first_pulse).
- clk_ref must run until the sequencer has reached HOLD, two to four cycles after sleep rises. A
  reference that stops earlier leaves C_I connected to the disabled pump.
- Each stretch of TRACK must stay within the lengths given under TRACK length.

Pump current and zero resistor
------------------------------

You should set isel = rsel. The pairing of 4 uA with 1.3 MOhm places the crossover of the multiplier loop
near a tenth of the reference. The pairing of 16 uA with 0.65 MOhm doubles it, with less phase margin,
and suits short acquisition bursts. The pairing of 1 uA with 2.6 MOhm places the crossover near a
twentieth of the reference with the zero four times below it, for long tracking with low spurs. 16 uA
with 1.3 or 2.6 MOhm is unstable because of the sampling delay of the reference, so you must not use it.
Code 3 of either select behaves as code 2.

The model bench computes the phase margin and the gain margin of the sampled loop for each pairing, with
R_z, C_I and C_p measured at res and cap wcs, typ and bcs on typical transistors, for a multiplier of
N = 100 and an oscillator gain of 2 MHz/V (the model bench of the sign-off run below). The loop
figure below shows the open loop of each pairing with the nominal filter.

.. list-table::
   :header-rows: 1

   * - isel, rsel
     - Crossover (typ)
     - Phase margin (wcs, typ, bcs)
     - Gain margin (wcs, typ, bcs)
   * - 0, 0 (4 uA, 1.3 MOhm)
     - 16.3 kHz
     - 55.4, 55.6, 54.4 deg
     - 11.5, 11.4, 11.6 dB
   * - 1, 1 (16 uA, 0.65 MOhm)
     - 38.2 kHz
     - 36.7, 37.9, 38.2 deg
     - 3.1, 3.5, 4.0 dB
   * - 2, 2 (1 uA, 2.6 MOhm)
     - 7.8 kHz
     - 60.1, 60.2, 58.8 deg
     - 21.8, 21.3, 20.9 dB
   * - 0, 1 (4 uA, 0.65 MOhm)
     - 10.5 kHz
     - 47.6, 43.5, 39.0 deg
     - 15.2, 15.5, 16.0 dB
   * - 0, 2 (4 uA, 2.6 MOhm)
     - 26.3 kHz
     - 37.6, 41.2, 44.8 deg
     - 9.8, 9.2, 8.9 dB
   * - 2, 0 (1 uA, 1.3 MOhm)
     - 5.1 kHz
     - 49.6, 45.3, 40.4 deg
     - 23.5, 23.5, 23.6 dB
   * - 2, 1 (1 uA, 0.65 MOhm)
     - 4.3 kHz
     - 28.7, 25.4, 22.2 deg
     - 27.2, 27.6, 28.1 dB
   * - 1, 0 (16 uA, 1.3 MOhm)
     - none
     - unstable
     - -0.6, -0.6, -0.4 dB
   * - 1, 2 (16 uA, 2.6 MOhm)
     - none
     - unstable
     - -2.3, -2.8, -3.2 dB

The pairing of 16 uA with 0.65 MOhm keeps only 3.1 dB of gain margin, so an oscillator gain more than
about 40% above 2 MHz/V makes it unstable. Bound the oscillator gain accordingly if you use it.

The proportional step I R_z exceeds the output range for a pulse longer than 200 ns at 4 uA, 50 ns at
16 uA or 800 ns at 1 uA. Pulses in lock are far shorter, but long acquisition pulses saturate the output for a while.

Charge pump
-----------

The pump's current sources conduct all the time. A pulse steers a leg's current from a dump cascode to
the out cascode, through a switch in the source of each, so the large sources neither charge nor
discharge at an edge. Between pulses the source of the out cascode is parked on out, and the charge that
it gives at turn-on returns to out at turn-off. Each pulse of a train therefore delivers the same charge
as the first, and UP and DN are timed alike: in simultaneous 2 ns pulses, as a phase detector gives in
lock, the net charge is within I times 0.2 ns at every corner, current and level (row pump_offset). A
multiplier around the filter locks with no static phase offset of its own from the pump.

The sources are sized for matching, because their area no longer costs pulse charge. UP against DN
compares two pairs of mirrors, a PMOS one for DN and a PMOS crossing into an NMOS diode for UP, whose
cascodes all drain near out, so the nominal mismatch stays within 0.5% and the random part within 3% at
3 sigma (rows pump_mismatch and pump_mismatch_3sigma). The output resistance at 16 uA is at least 2 MOhm
with out at 0.40 V, where the summing node sits. Between pulses the pump and the switches on x put at most
40 pA into x at 85 C on the fast corner (row x_leakage), so the leakage moves vctrl by under 0.1 mV in
the first 9 us of TRACK (row enable_step).

In the third range (isel code 2 or 3) a leg of 1 uA on each side runs alone, and the unit and isel legs
steer into their dummies. Its sources are fingers of twice the length, so the leg keeps the density and
the spread of the 4 uA leg, and its UP switches keep the unit leg's width, whose edge charge balances the
DN side's. In the sign-off run below the 1 uA pump reads -0.28 to 0.37% of nominal mismatch, -2.65 to
2.68% at 3 sigma, and -0.113 to 0.052 ns of timing offset, all at 0.35 to 0.45 V on out.

Supply current
--------------

Every leg of the pump steers its current in every phase, so the IP draws the same current in HOLD as in
TRACK. The TRACK figures come from the current testbench (typical from the sign-off run of the results
below, slow and fast from ``signoff sim signoff/azlf.toml current`` at those corners on 2026-12-21), and
the HOLD figures from the row hold_supply_current of the sign-off run, all with the extracted op-amp core
and the bias reference included.

.. list-table::
   :header-rows: 1

   * - Corner
     - TRACK
     - HOLD
   * - typ_1p20V_25C
     - 118.9 uA
     - 119.2 uA
   * - slow_1p08V_m40C
     - 117.2 uA
     - 117.6 uA
   * - fast_1p32V_85C
     - 120.7 uA
     - 120.9 uA

TRACK length
------------

In TRACK the inverting input n floats on C_az, so leakage into n moves the stored offset, and the drift
appears whole in the next wake step. You should keep each stretch of TRACK within the lengths below,
which hold the drift within 0.3 mV at any held level. For a longer stretch, hold rezero high: the
sequencer then passes through HOLD after every 16 cycles (100 us) of TRACK, with ready high.

The drift rates come from the drift testbench in the sign-off run of the results below, on the extracted
op-amp core. The lengths are rounded down.

.. list-table::
   :header-rows: 1

   * - Corner
     - Drift, fastest held level
     - Longest TRACK for 0.3 mV
   * - typ_1p20V_25C
     - 0.36 mV/ms
     - 830 us
   * - slow_1p08V_m40C
     - 0.11 mV/ms
     - 2,700 us
   * - fast_1p32V_85C
     - 1.24 mV/ms
     - 240 us

Results
-------

Every figure in this table comes from the sign-off run of one ``.ci/run`` on a clean clone of commit
24f01a3, which started on 2026-12-21 at 22:03 UTC (``signoff run signoff/azlf.toml``), on the circuits
of this release, with the sequencer co-simulated on Verilator. The run covers the corners typ_1p20V_25C
(tt, 1.20 V, 25 C), slow_1p08V_m40C (ss, 1.08 V, -40 C, passives wcs) and fast_1p32V_85C (ff, 1.32 V,
85 C, passives bcs). Rows with mismatch use ten fixed-seed samples and are judged at the mean plus and
minus three sigma. The source says whether a figure rests on the extracted op-amp core or on the
schematic alone. Rows marked stretch gate nothing. The rows from phases_gap on are the project's own, and
the others are those of the specification. The rows whose names end in rsel2 or isel2 judge the third
range on the limits of the locked rows. Every wake-step figure is vctrl 10 ns before TRACK returns minus
vctrl 10 ns before HOLD begins. The definition's instant, one reference cycle after S_t closes, falls just
after S_b opens and the pump is enabled at TRACK entry, and the transient that those edges start on vctrl
is not in these figures.

.. list-table::
   :header-rows: 1
   :widths: 18 30 14 22 10 12

   * - Row
     - Figure
     - Limit
     - Worst case
     - Source
     - Status
   * - function_typical
     - wake step at 0.6 V, whole circuit with sequencer
     - within 2 mV
     - 0.058 mV, typical
     - extracted core
     - met
   * - function
     - the same at every corner
     - within 2 mV
     - 0.109 mV, fast
     - extracted core
     - met
   * - wake_step
     - wake step after 50 us at 0.4, 0.6, 0.8 V, 3 sigma
     - within 2 mV
     - 0.201 mV, fast, 0.8 V
     - extracted core
     - met
   * - wake_step_stretch
     - the same
     - within 1 mV (stretch)
     - 0.201 mV
     - extracted core
     - met
   * - offset_before_autozero
     - op-amp offset stored on C_az, 3 sigma
     - reported
     - -4.2 to 3.6 mV, fast and slow
     - extracted core
     - reported
   * - offset_after_autozero
     - x minus vref in TRACK, 3 sigma
     - reported
     - 0.063 mV, fast
     - extracted core
     - reported
   * - hold_droop
     - change of t' over 50 us of HOLD, fast corner
     - within 0.5 mV
     - 0.068 mV at 0.4 V
     - extracted core
     - met
   * - opamp_gain
     - op-amp DC gain in the loop
     - at least 66 dB
     - 78.4 dB, fast, 0.4 V
     - extracted core
     - met
   * - opamp_phase_margin
     - loop margin in TRACK, WAKE and with S_b closed
     - at least 55 deg
     - 72.5 deg, fast
     - extracted core
     - met
   * - autozero_phase_margin
     - margin in unity feedback through S_az
     - at least 55 deg
     - 76.3 deg, fast
     - extracted core
     - met
   * - pump_mismatch
     - up against down current, 0.35 to 0.45 V
     - within 3%
     - 0.43%, fast
     - schematic
     - met
   * - increment_up
     - rise per eight UP pulses against 8 I t / C
     - within 5%
     - 2.8%, fast, isel 0
     - extracted core
     - met
   * - increment_down
     - fall per eight DN pulses against 8 I t / C
     - within 5%
     - 3.0%, fast, isel 0
     - extracted core
     - met
   * - supply_current
     - supply current while tracking
     - at most 200 uA
     - 118.9 uA, typical
     - extracted core
     - met
   * - input_noise
     - input noise at 1 MHz, .noise estimate
     - at most 25 nV/rtHz (stretch)
     - 20.9 nV/rtHz, fast
     - extracted core
     - met
   * - model_agreement
     - model minus transistors, wake step at 0.4, 0.6 and 0.8 V
     - within 0.5 mV
     - -0.133 to -0.079 mV, typical
     - model against extracted core
     - met
   * - sequencer_bench, sequencer_reset
     - sequencer testbench in Icarus
     - 0 failures, 0 unknown outputs
     - 0, 0
     - RTL
     - met
   * - sequencer_routing, sequencer_slack_slow, sequencer_slack_fast
     - OpenROAD flow of the sequencer, 5% derate
     - no violation, no negative slack
     - 0 violations, 0.293 ns slow, 0.124 ns fast (hold)
     - routed layout
     - met
   * - phases_gap
     - least gap between ordered switch edges
     - at least 5 ns
     - 18.3 ns, fast
     - schematic
     - met
   * - phases_reset_bypass
     - S_b gate while a reset hits TRACK
     - at most 0.2 V
     - 0.1 mV
     - schematic
     - met
   * - switch_ron_az, switch_ron_x
     - on-resistance of S_az and S_x at 0.40 V
     - at most 10 kOhm
     - 3.4, 9.1 kOhm, slow
     - schematic
     - met
   * - switch_ron_t
     - on-resistance of S_t over 0.4 to 0.8 V
     - at most 20 kOhm
     - 16.7 kOhm, slow
     - schematic
     - met
   * - drift_rate
     - drift of the stored offset while tracking
     - within 3 mV/ms
     - 1.24 mV/ms, fast
     - extracted core
     - met
   * - pump_mismatch_3sigma
     - up against down current over ten mismatch samples, 3 sigma, every current
     - within 3%
     - 2.92%, slow, isel 0
     - schematic
     - met
   * - pump_rout_up, pump_rout_down
     - output resistance at 16 uA with out at 0.40 V
     - at least 2 MOhm
     - 2.9 MOhm, fast (UP)
     - schematic
     - met
   * - pump_disabled_leakage
     - pump output current with pump_en low, every current
     - within 0.5 nA
     - 25 pA, fast
     - schematic
     - met
   * - pump_idle_leakage
     - enabled pump output current between pulses, every current
     - within 0.5 nA
     - 25 pA, fast
     - schematic
     - met
   * - x_leakage
     - current into x at 0.40 V from the pump and lf_autozero in TRACK, every current
     - within 40 pA
     - 19.1 pA, fast, every isel
     - schematic
     - met
   * - pump_charge_up, pump_charge_down
     - charge of the first and fourth 0.4 pC pulse of a train into a held output, every current
     - within 5%
     - 1.6% fast (UP), 1.5% fast (DN), isel 2
     - schematic
     - met
   * - pump_memory_up, pump_memory_down
     - fourth pulse of a train minus the first, over I t, every current
     - within 1%
     - within 0.02%
     - schematic
     - met
   * - pump_offset
     - net charge of simultaneous 2 ns UP and DN pulses over I, first and fourth pair, every current
     - within 0.2 ns
     - -0.113 ns, fast, isel 2
     - schematic
     - met
   * - first_pulse
     - 100 ns UP pulse one cycle after the enable against I t, every current
     - within 5%
     - 1.3%, fast
     - schematic
     - met
   * - enable_step
     - vctrl 9 us into TRACK minus the wake read, up and dn low
     - within 0.1 mV
     - -0.069 mV, fast, 0.8 V
     - extracted core
     - met
   * - enable_step_rsel1
     - enable_step with rsel = 1
     - within 0.1 mV
     - -0.047 mV, fast, 0.8 V
     - extracted core
     - met
   * - hold_droop_rsel1
     - hold_droop with rsel = 1
     - within 0.5 mV
     - 0.068 mV at 0.4 V
     - extracted core
     - met
   * - wake_step_rsel1
     - wake step with rsel = 1, no mismatch
     - within 2 mV
     - 0.195 mV, fast, 0.8 V
     - extracted core
     - met
   * - hold_supply_current
     - supply current of the IP in HOLD, 0.6 V held
     - reported
     - 120.9 uA, fast
     - extracted core
     - reported
   * - rezero_step
     - largest step over three re-zero passes, 0.6 V held, no mismatch
     - within 2 mV
     - 0.195 mV, fast
     - extracted core
     - met
   * - pump_mismatch_isel2
     - up against down current at 1 uA, 0.35 to 0.45 V
     - within 3%
     - -0.28%, slow
     - schematic
     - met
   * - increment_up_isel2
     - rise per eight UP pulses at 1 uA and 2.6 MOhm
     - within 5%
     - 2.9%, fast
     - extracted core
     - met
   * - increment_down_isel2
     - fall per eight DN pulses at 1 uA and 2.6 MOhm
     - within 5%
     - 3.6%, fast
     - extracted core
     - met
   * - opamp_gain_rsel2, opamp_gain_isel2
     - op-amp DC gain with rsel = 2 at every isel, and with isel = 2 at rsel 0 and 1
     - at least 66 dB
     - 78.4 dB, fast, 0.4 V
     - extracted core
     - met
   * - opamp_phase_margin_rsel2, opamp_phase_margin_isel2
     - loop margin in TRACK, WAKE and with S_b closed, the same pairings
     - at least 55 deg
     - 72.5 deg, fast
     - extracted core
     - met
   * - hold_droop_rsel2
     - hold_droop in the third range
     - within 0.5 mV
     - 0.067 mV at 0.4 V
     - extracted core
     - met
   * - wake_step_rsel2
     - wake step in the third range, no mismatch
     - within 2 mV
     - 0.169 mV, fast, 0.8 V
     - extracted core
     - met
   * - enable_step_rsel2
     - enable_step in the third range
     - within 0.1 mV
     - -0.089 mV, fast, 0.8 V
     - extracted core
     - met
   * - supply_current_isel2
     - supply current while tracking in the third range
     - at most 200 uA
     - 118.9 uA, typical
     - extracted core
     - met

Every row is met in this run, the stretch rows input_noise and wake_step_stretch included.

Noise
-----

ngspice has no periodic noise analysis, and its devices are silent in transient runs. The model therefore
estimates the noise of the wake step from a .noise analysis of the op-amp in HOLD, as the noise that S_az
samples at each of the two auto-zeros. One ``make budget`` run (2026-12-21) gives 3 sigma of the wake step
from that noise as 0.22 mV at typical, 0.18 mV at the slow corner and 0.27 mV at the fast corner, at every
held level. Most of it is the op-amp's noise in the auto-zero bandwidth, because kT/C of C_az alone is
13 uV at typical. The op-amp's input noise at 1 MHz is 16.0 to 20.9 nV/rtHz over the corners (row
input_noise).

The transient runs of the results are noiseless, so their wake-step figures do not contain this noise.
Added to the worst transistor figure, 0.20 mV, the estimate stays inside the 1 mV of the stretch limit.
A transient with a seeded noise source at the op-amp's input (``make wake-noise``) reads a larger spread,
because each reading of vctrl also carries the loop's noise; the README gives both estimates.


Figures
-------

The first figure shows the wake step against the held level, with the mean and the band of 3 sigma at
each corner, and the model's nominal step at typical.

.. image:: figures/wake_step.png

The droop figure draws the change of t' and t over the hold time from the model's leakage at typical.
Its points are the measured droop of t' at the fast corner after 50 us.

.. image:: figures/hold_droop.png

The loop figure gives the gain and phase of the open loop of the clock multiplier for the three
pairings with isel = rsel, from the model with the nominal filter.

.. image:: figures/loop_gain.png

The pump figure shows the up against down current of the pump over its output voltage.

.. image:: figures/pump_mismatch.png

The increment figure gives the error of eight UP or DN pulses at each corner and pump current.

.. image:: figures/increment.png

The last figure shows the drift of the stored offset against the TRACK length, with the budget of
0.3 mV.

.. image:: figures/drift.png
