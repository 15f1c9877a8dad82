Design review
=============

The plan of the loop filter was reviewed before any circuit was drawn, by reading the specification and the
plan and working concrete cases through them by hand. A second reading of the plan added five cases (C1 to
C5) after the first circuits existed, a review of the first cut added four (W1 to W4), and a reading of the
changed wake sequence against the specification and the plan added three (D1 to D3), a reading of
the changed sequencer outputs added two (E1 and E2), a review of the built specification added seven
(P1 to P7), a review of the plan beyond the specification added five (N1 to N5), a review of the pump
after its inner nodes were parked added six (Q1 to Q6), a review of the steered pump's plan added five
(S1 to S5) and a reading of the documents against the benches and the RTL added one (T1). Each finding
below is a failing case that the plan or its documents had, with the fix that the design carries and the
run that covers it in this project. "CI" means that ``signoff run
signoff/azlf.toml`` runs it at every landing.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - HOLD opened S_t and S_az together, so the op-amp ran open-loop, its output railed, and S_t leaked
       1.3 to 40 mV of droop in 50 us at 85 C, fast corner, 0.8 V held.
     - HOLD and auto-zero are one phase. lf_phases opens S_r, then S_t, then closes S_x, then S_az, so the
       output sits at vref through the whole hold.
     - hold_droop at the fast corner at 0.4, 0.6 and 0.8 V (CI, at most 0.079 mV). The wake bench prints
       vout_min and vout_max over HOLD, from 1 us after hold entry. Both read 0.4002 V at 0.6 V held on
       every corner.
   * - R2
     - serious
     - At ss, 1.08 V, -40 C a minimum-length transmission gate does not conduct from 0.42 to 0.64 V, and
       S_az and S_x had 15 mV of overdrive.
     - S_t, S_r and S_b are transmission gates of L = 0.5 um (shortened for W1), and the rsel switch keeps
       L = 1 um. S_az and S_x are NMOS of L = 0.3 and 0.4 um.
     - opamp_gain and opamp_phase_margin at vctrl 0.4, 0.6 and 0.8 V on every corner (CI). The project's
       rows switch_ron_az, switch_ron_x and switch_ron_t hold the on-resistance limits of the slow corner at
       every corner (CI). ``make crossings`` runs switch_ron and the loop bench at the crossings of the ranges,
       outside CI (see "Crossings of the ranges").
   * - R3
     - serious
     - A weak wake path could not be both stable and isolating, and slewing the output through R_z left
       1.5 mV at the read.
     - S_r keeps the R_z and C_I branch apart from hold entry until the falling clock edge half a cycle into
       WAKE, so the loop closes through C_p alone.
     - The loop bench prints pm_deg for the WAKE configuration too (CI). wake_step at 0.4, 0.6 and 0.8 V
       (CI, on the schematic).
   * - R4
     - serious
     - A 100 ns pulse at 16 uA put 1.6 pC on C_p, clipped the output and drove x out of the pump's
       compliance, so the increment came out 15 to 55% short.
     - Every pulse carries 0.4 pC (100 ns at 4 uA, 25 ns at 16 uA), UP from 0.45 V and DN from 0.75 V.
     - increment_up and increment_down at both currents and every corner (CI). The bench prints the extremes
       of x and vout, and voids both figures when x leaves 0.30 to 0.50 V. With the steered pump both rows
       read at most 3.6% over the corners (fast, isel = 0) and 3.0% at the five crossings (make crossings).
   * - R5
     - serious
     - In TRACK, n and x have no DC path, so the operating point was set by gmin and the broken-loop gain
       read zero.
     - The loop and noise benches set the operating point with 1 TH inductors and a source that places vout
       at vctrl, and read the loop gain with a probe at the inverting input.
     - opamp_gain and opamp_phase_margin (CI). The loop bench prints vout_op and zeroes every figure when
       vout is not at vctrl.
   * - R6
     - serious
     - A disabled pump with its switches at Vgs = 0 leaked about 10 nA at 85 C, fast corner, which WAKE
       integrates onto the control voltage.
     - pump_en low gates the switch decode, and every inner node of a leg then rests at a defined level with
       its source off and no leaky switch facing out. The gate clamps of the first fix were removed for P1.
     - The project's row pump_disabled_leakage, under 0.5 nA at every corner and output level (CI).
   * - R7
     - serious
     - Five phases cannot form a single-step Gray cycle, so a two-bit step passed through AUTO_ZERO for a
       moment.
     - Four phases in a 2-bit Gray cycle, every output registered from its decode, reset into HOLD.
     - sequencer_bench and sequencer_reset (CI): the self-checking testbench checks the phase register's
       Gray steps, one output edge per clock, no output pulse under a cycle, and sleep and reset in every
       phase against its own phase model, and counts unknown output bits after reset. 0 failures and 0
       unknown bits over 5,245 reference cycles.
   * - R8
     - serious
     - With the sampling delay of the 160 kHz reference, 16 uA with R_z / 2 keeps about 25 degrees of
       multiplier margin, and 16 uA with the full R_z is past the stability limit.
     - The datasheet recommends isel = rsel, and the increment bench ties them. The sampled margin of 16 uA
       with R_z / 2 is 37 to 38 degrees rather than 25, because C_p spreads the proportional kick, but its
       gain margin is only 3.2 to 4.0 dB, so the datasheet bounds the oscillator gain for that pairing.
     - The model bench (CI, typical transistors) prints the sampled and continuous margins and the gain
       margin of all four pairings at res and cap wcs, typ and bcs. 4 uA with R_z keeps 54 to 56 degrees,
       and 16 uA with the full R_z is unstable at every corner, by 0.35 to 0.56 dB.
   * - R9
     - serious
     - The wake sequence needs 14 reference cycles, not 12, so the read fell outside the planned run.
     - The wake bench runs 96 us: reset into HOLD, WAKE, TRACK, PUMP_OFF, 50 us of HOLD and WAKE. The
       planted circuit faults aim at pump_mismatch, a DC bench, and at function_typical, one wake run at
       the typical corner.
     - One wake run takes 41 to 49 s of one core. The spec group of the last ``signoff run`` took 1,383 s
       on 6 cores while other runs shared the machine, with the model bench's three wake runs in it.
   * - R10
     - minor
     - R_z of 1.3 MOhm in 0.5 um rppd is 2.5 mm of line.
     - Kept at 0.5 um (two halves of 1250 um), because R_z sets a zero, not a ratio.
     - The model bench measures R_z, C_I and C_p at res and cap wcs, typ and bcs (1,383, 1,269 and
       1,156 kOhm) and takes the spread into the margins (CI).
   * - R11
     - minor
     - If the reference stops as sleep rises, the sequencer never leaves TRACK and the pump stays enabled.
     - The RTL gates pump_en, and now ready too, with the raw sleep input.
     - sequencer_bench (CI) stops the clock high and low in every phase and checks that pump_en falls with
       raw sleep.
   * - C1
     - serious
     - The multiplier sleeps while clk_ref runs, so a plain PFD raises UP at the next reference edge and
       holds it. TRACK then enables the pump onto a pulse of about half a cycle, 12.5 pC or 0.39 V on
       32 pF, after the wake step has been read.
     - Not fixed in the circuit. The README requires that ready low holds the PFD and the feedback divider
       in reset. The sequencer testbench found that ready could rise while sleep held the pump off, so ready
       is now the pump enable itself (see the design note on ready and sleep).
     - sequencer_bench (CI) checks that ready is low from PUMP_OFF to the end of WAKE and never rises
       before pump_en. No wake run with UP high through HOLD exists, because the PFD lies outside the IP.
   * - C2
     - serious
     - In TRACK, n floats on C_az, and leakage there moves x. At hold entry C_I stores vctrl minus the
       drifted x, and HOLD returns x to vref, so the whole drift appears in the wake step.
     - The gate-leaking dummy on n was removed. C_az went to 8 pF (W2), so the 11 pA that the extracted
       input pair leaks at 85 C on the fast corner moves the offset by 1.6 mV/ms, and the README gives the
       longest TRACK for 0.3 mV at each corner. A periodic re-zero by the sequencer is not built.
     - drift_rate at every corner and held level (CI).
   * - C3
     - serious
     - If clk_ref stops after sleep rises, the filter stays in PUMP_OFF or TRACK with C_I connected to a
       disabled pump whose leakage drifts the control voltage.
     - Not fixed in the logic. The README requires that clk_ref runs until hold is reached, and raw sleep
       cuts the pump in the meantime.
     - sequencer_bench (CI) stops the clock in every phase and checks that pump_en and ready fall with raw
       sleep. The leakage of the disabled pump onto C_I is bounded by pump_disabled_leakage (CI).
   * - C4
     - serious
     - Read three R_z C_p after the last pulse, the increment still holds about 8% of the proportional step,
       so a perfect circuit would read +8%.
     - The increment bench reads twelve R_z C_p after the last pulse, at the selected R_z.
     - increment_up and increment_down (CI).
   * - C5
     - serious
     - At 16 uA the op-amp cannot follow a 25 ns pulse, so x dips by about 0.13 V, to the edge of the pump's
       compliance.
     - lf_filter adds 3 pF from x to vss. 2 pF was not enough once the pump delivered its full 16 uA
       within 25 ns (x fell to 0.297 V). C_az went from 3 to 2 pF then, and to 8 pF later (W2, W3).
     - increment_up and increment_down print xup_min and xdn_max, and void the figure outside 0.30 to
       0.50 V (CI). x stays within 0.31 to 0.49 V at typical and fast with isel = 1.
   * - W1
     - serious
     - The wake step was systematic: -0.27, 0.56 and 1.56 mV at 0.4, 0.6 and 0.8 V held, typical, with
       mismatch adding about 0.02 mV. S_t left 3.8 mV of channel charge on t at hold entry, C_p kept it
       through HOLD, and R_z C_p had removed only three quarters of it by the read.
     - S_t and S_r are transmission gates of L = 0.5 um at half the width. S_b with 150 kOhm of rppd
       bypasses R_z in PUMP_OFF and the second half of WAKE, so t and C_I share the charge within about
       0.4 us. The attempts are in the design note on the wake step from the charge S_t leaves on t.
     - wake_step and wake_step_stretch at 0.4, 0.6 and 0.8 V, 10 samples, every corner (CI, extracted
       core). The loop bench prints pm_deg for the configuration with S_b closed too (CI).
   * - W2
     - serious
     - Leakage into n moved the stored offset at 6.8 mV/ms during TRACK at 85 C on the fast corner, and
       every bit of it lands in the next wake step. No figure stood for it.
     - C_az went from 2 to 8 pF, with S_az twice as wide to keep the auto-zero margin at 61 degrees.
     - The drift bench and the project's row drift_rate, within 3 mV/ms at every corner and held level
       (CI). The README gives the longest TRACK for 0.3 mV at each corner.
   * - W3
     - moderate
     - The plan read the 40 pF budget as all the MIM of the IP, so C_az was squeezed to 2 pF and the pump
       was decoupled with MOS capacitors.
     - The 40 pF bound now covers C_I, C_p and the summing-node capacitor only (35 pF). C_az, C_c and the
       pump's capacitors lie outside it.
     - No run checks the budget itself: the filter's 35 pF is the sum of the cap_cmim values in lf_filter.
       The larger C_az is covered by drift_rate and autozero_phase_margin (CI).
   * - W4
     - moderate
     - Pump matching was judged without mismatch only.
     - The project's row pump_mismatch_3sigma judges ten fixed-seed samples at 3 sigma, at both currents,
       0.35 to 0.45 V and every corner. See P2 for its state.
     - pump_mismatch_3sigma (CI), unmet and listed in signoff/pending.
   * - D1
     - moderate
     - The first phase-detector pulse of TRACK was lost. While pump_en is low the current-source gates
       sit at their rails, and at enable their decoupling capacitors share charge with the reference
       line, so the pump needs about 0.5 us to reach its current. A 100 ns UP pulse at TRACK entry moved
       vctrl by 0.59 mV instead of 33 mV (slow corner, 0.6 V held).
     - Fixed with P1 and P3: the gate lines stay live and pump_en gates only the switch decode.
     - The project's row first_pulse (CI, see P3). sequencer_bench (CI) checks that ready never rises
       before pump_en.
   * - D2
     - minor
     - A reset in TRACK moves hold, sr_on and pump_on together, and S_b closed for 0.27 ns while S_r was
       still opening.
     - lf_phases closes S_b only after the pump has been off for about 20 ns and opens it at once.
     - The project's row phases_reset_bypass, the S_b gate under 0.2 V through a reset in TRACK (CI).
   * - D3
     - minor
     - The drift margin at the fast corner was thin: 2.5 mV/ms with C_az at 5 pF allowed 118 us of TRACK.
     - C_az of 8 pF and S_az of 1.2 um give 1.6 mV/ms and 180 us.
     - drift_rate (CI).
   * - E1
     - serious
     - With ready equal to pump_q gated by raw sleep, a sleep pulse inside a TRACK cycle, too short for
       the synchroniser, raised ready between reference edges. The phase detector then left reset out of
       step with clk_ref, and its first comparison gave an UP pulse of 3.0 us (12 pC, about 0.37 V on
       32 pF) for sleep high from 2 to 3 us after an edge.
     - Raw sleep clears the TRACK register, which drives both ready and pump_en, and sets a kill register
       that holds it low until the second rising edge with sleep low. Both fall at once with sleep and rise
       only on a rising clock edge (see the design note on ready and sleep).
     - sequencer_bench (CI): every rise of ready and pump_en must come on a rising clock edge, at least a
       cycle after the previous edge. Both earlier versions of the RTL fail it.
   * - E2
     - moderate
     - A sleep pulse that ended 300 ns before the edge into PUMP_OFF left ready and the pump on for 300 ns,
       less than the pump's start of 0.5 us, and a 50 ps runt of ready when sleep rose just after the edge
       into TRACK.
     - The kill register of E1 removes the short high level. A fall with sleep just after a rise remains,
       because sleep must cut the pump at once, and it is now always in step with the reference.
     - sequencer_bench (CI) exempts only falls with sleep from the one-cycle minimum.
   * - P1
     - serious
     - At TRACK entry the pump's enable moved vctrl by -0.30 to -0.33 mV, after the wake read, and the wake
       testbench ended 10 ns into TRACK to avoid a numerical stop at that edge.
     - The gate lines stay live and pump_en gates only the switch decode, so the enable moves no line. The
       wake testbench runs 9 us into TRACK at every corner, level and sample. The stop came from the
       clamped lines' charge sharing at the enable and is gone with them (see the design note on the wake
       testbench's reference node).
     - The project's rows enable_step and enable_step_rsel1 (CI). The leakage into x that kept enable_step
       unmet at the fast corner is gone with Q3 and S1: -0.068 mV at worst there, -0.042 mV with rsel = 1.
   * - P2
     - serious
     - pump_mismatch_3sigma read 16% against 3%: the UP current passed three mirrors of single small
       fingers and the DN current two.
     - The sink fingers mirror the ibias diode directly, the DN path passes one NMOS crossing of eight
       fingers and one PMOS mirror, and every finger is its own instance. The sigma of one finger pair
       was measured over samples first. Sources large enough for 1% of sigma hand so much channel charge
       to out that the pulse rows fail (N1), so the sink fingers stay small.
     - pump_mismatch_3sigma (CI): met once the sources stopped switching (Q2 and S2), -1.84 to +1.95%
       over the three corners.
   * - P3
     - serious
     - The first pulse after enable carried 2% of its charge.
     - As P1.
     - The project's row first_pulse (CI): a 100 ns UP pulse one reference cycle after the enable, -1.0 to
       +1.2% at both currents and every corner.
   * - P4
     - moderate
     - The inner node of each PMOS leg kept charge from one pulse to the next, so the later pulses of a train
       carried up to 7% more than the first, and increment_down missed at a crossing.
     - Every inner node of a leg is parked between pulses: the mid nodes on out, the sink tails on their
       mid nodes, the source tails on vss (see the design note on pulses of a train).
     - The project's rows pump_memory_up and pump_memory_down (CI, at most 0.02%), pump_charge_up and
       pump_charge_down with the first and fourth pulse (CI), increments at the five crossings (make
       crossings, see Crossings of the ranges).
   * - P5
     - moderate
     - With 500 us of HOLD at the fast corner the wake step reads 1.22 mV. The datasheet gives no longest
       hold.
     - Not in this change. It belongs to the drawing of the held island's switches.
     - None yet.
   * - P6
     - minor
     - The README's opening gave C_az as 5 pF.
     - Corrected to 8 pF.
     - Reading of the README.
   * - P7
     - serious
     - In lock the sink path turned on about 1.3 ns later than the source path, and the loop walked back to
       that offset after every wake.
     - The memory of P4 was the cause of that sign. With every node parked, the UP side is long by the
       charge that a sink tail and finger hand to out, about I times 1.3 ns at every corner. Five designs
       are recorded in the design note on the UP and DN timing offset.
     - The project's row pump_offset (CI): met since the steered legs of Q1, -0.06 to +0.002 ns.
   * - N1
     - serious
     - Matched sources large enough for 1% of sigma hand so much channel charge to out that the increment
       rows fail.
     - The inner nodes got defined levels first. The channel charge that a sink finger leaves in out at every
       pulse still grows with its area: with 10.3 um2 fingers pump_offset read 2.4 to 3.4 ns and the 100 ns
       pulse at 16 uA sagged by 7%, so the sink fingers stay at 2.6 um2.
     - pump_mismatch_3sigma, increments, pump_charge and pump_offset (CI); the crossings. The sources of
       Q1 never switch, so their area no longer costs pulse charge.
   * - N2
     - serious
     - An rsel switch that is on leaks its gate current into the held island: 1.24 mV of droop with rsel = 1
       at 85 C, fast corner.
     - The rsel switch's gate is rsel AND sr, so it opens with S_r at hold entry and closes with S_r in
       WAKE (see the design note on the rsel switch in HOLD).
     - The project's rows hold_droop_rsel1 (CI, 0.10 mV at most) and wake_step_rsel1 (CI, 0.48 mV at
       most).
   * - N3
     - serious
     - A larger input pair for lower noise multiplies the drift.
     - The pair's gm was raised by current (12 uA a side, gm/ID 21). Its gate area grew three times, for the
       flicker noise at 1 MHz, and C_az grew three times with it, to 24 pF (design note on the pair's gate
       current). S_az kept its size, because the auto-zero loop keeps 76 degrees at the fast corner with the
       larger C_az. The gate current still flows through C_az into x while tracking, and with the 2.6 MOhm
       R_z it takes enable_step_rsel2 out of its limit (pending, design note on the enable step with the
       2.6 MOhm zero resistor).
     - drift_rate (CI), autozero_phase_margin (CI), input_noise (CI), enable_step at every rsel code (CI).
   * - N4
     - serious
     - A re-zero pass that drops ready would restart the divider on an arbitrary oscillator edge.
     - ready and pump_en are two registers. ready holds its level outside TRACK and rises only with pump_en
       on the clock edge into TRACK, so it stays high through a re-zero pass and only the pump is gated.
     - sequencer_bench and sequencer_reset (CI, Icarus), which check the mode against the testbench's phase
       model with sleep, reset and a stopped clock in every phase of a pass; the project's row rezero_step
       (CI, three passes at every corner).
   * - N5
     - serious
     - Once the pump and the switches are drawn, patches that edit only their SPICE cells no longer reach the
       rows.
     - Not in this change; the pump is still simulated from its schematic, and its planted fault edits the
       cell only. The fault was rewritten for the steered leg: the isel sink leg with five source fingers.
     - The faults check of signoff/azlf.toml (CI) still catches the pump fault.
   * - Q1
     - serious
     - A sink source at a 0.40 V summing node is off only with no Vds, so its tail rests at out and each UP
       pulse takes extra charge from out: pump_offset 1.25 to 1.59 ns, and in a closed multiplier loop a
       locked phase offset of -1.29 ns.
     - Steered legs: every source conducts all the time, and switches in the sources of an out cascode and
       a dump cascode steer its current, with the out cascode's source parked on out between pulses (see
       the design note on steered legs).
     - pump_offset (CI): -0.06 to +0.002 ns over the corners, both currents and out at 0.35 to 0.45 V. The
       edge charge of a 4 uA leg is -0.03 to -0.11 fC per 2 ns pulse pair.
   * - Q2
     - serious
     - Switched sources large enough for 3% at 3 sigma hand their channel charge to out, so
       pump_mismatch_3sigma stayed at 11.3%.
     - The sources never switch and are sized by Pelgrom's law (sizing/pump.py), at 0.6% a 2 uA finger.
     - pump_mismatch_3sigma (CI): -1.84 to +1.95%.
   * - Q3
     - serious
     - About 0.38 nA flowed into x at 85 C, fast corner, so enable_step read -0.46 mV.
     - The S_x dummy is gone (see the design note on the S_x dummy), the PMOS out cascodes sit in wells on
       their sources, and the PMOS switches are 0.3 um a 4 uA leg.
     - The project's row x_leakage (CI, pump and lf_autozero in TRACK): 16.8 pA at the fast corner.
       enable_step and enable_step_rsel1 (CI). x_leakage at the crossings (make crossings).
   * - Q4
     - moderate
     - The HOLD current was not stated, though a user of a duty-cycled multiplier reads it first.
     - The wake testbench prints the supply current over HOLD.
     - The project's report row hold_supply_current (CI, every corner), in the datasheet.
   * - Q5
     - moderate
     - After 1 ms of HOLD at the fast corner the wake step read 2.46 mV at 0.4 V held.
     - Not in this change; it belongs to the long hold of the drawn switches.
     - None yet.
   * - Q6
     - minor
     - The datasheet's block diagram gave 3 pF from x to vss, where the cell carries 3.5 pF.
     - Corrected.
     - Reading of the datasheet.
   * - S1
     - serious
     - The steering leg of the trial still parked 22.6 um of PMOS edge on out and four park switches with
       their gates at vdd, 145 to 205 pA at 85 C fast, and the S_x dummy added 113 pA.
     - As Q3. The PMOS edges left on x and on the parked nodes are the drains of the out switches, 1.2 um,
       and the four parks are 0.15 by 0.13 um. No balance of NMOS against PMOS junctions is used.
     - x_leakage (CI, every corner and isel code) and at the five crossings, among them ff at 1.08 V
       (make crossings).
   * - S2
     - serious
     - The trial's nominal mismatch drifted to -2.3% at the fast corner once the references lost their
       switch replicas.
     - Every reference carries a conducting copy of the out switch, every source sees the Vds of a pump
       source, and the UP current crosses from the PMOS source reference too, so that every cascode that
       counts drains near out. The sink sources run at gm/ID 9 with 0.25 V of Vds.
     - pump_mismatch (CI, -0.12 to +0.43% nominal), pump_mismatch_3sigma (CI), and the own rows
       pump_rout_up and pump_rout_down (CI, 2 MOhm at 16 uA with out at 0.40 V).
   * - S3
     - moderate
     - With live gate lines every leg steers its current in every phase, 32 uA more than the plan counted at
       4 uA, and the noise work needs more.
     - Every leg stays live. The IP draws 118.9 uA while tracking at typical, with the 1 uA leg of the third
       range and the op-amp's 24 uA more for low noise, within the 125 uA that the steered pump and the
       noise work share.
     - supply_current (CI), hold_supply_current (CI).
   * - S4
     - minor
     - In the trial the two switches of a leg were driven from a NAND and the inverter after it, so A floated
       for an inverter delay at UP turn-on and DN turn-off.
     - Both switch gates of a leg come through one pass gate or inverter and one inverter after the NAND, and
       the last inverters are skewed so that the gates cross where both switches conduct.
     - pump_offset (CI). A transient of the gates at the three corners, recorded in the design note on
       steered legs: the UP gates cross at 0.79 V or more and the DN gates at 0.23 V or less.
   * - S5
     - moderate
     - The trial left 0.17 to 0.51 fC per switched 2 uA finger, so a 1 uA leg with switches of that size
       would read 0.17 to 0.5 ns of pump_offset.
     - The edge charge is given in fC in the design note on steered legs: -0.03 to -0.11 fC per 2 ns pair at
       4 uA, about 0.05 fC per 2 uA finger.
     - pump_offset (CI) at isel = 2, where the 1 uA leg keeps the unit leg's 0.5 um UP switches and a 0.15
       by 0.3 um DN cascode (design note on the 1 uA leg), and at the five crossings (the pump benches of
       crossings/azlf_crossings.toml at isel = 2 through signoff sim): -0.153 to +0.123 ns.
   * - T1
     - minor
     - The documents implied that the wake figures contain the TRACK-entry transient, and gave the second
       edge for ready after sleep.
     - Results and Model name the read instants; Operation, the edge entering TRACK.
     - sequencer_bench (CI), against its phase model.
