# Auto-zeroed loop filter for IHP SG13G2

This IP is the charge pump and active loop filter of a duty-cycled clock multiplier on IHP SG13G2. The multiplier locks to a 160 kHz reference and then sleeps while the filter holds its control voltage (vctrl) on a 30 pF integrating capacitor. During hold the op-amp is placed in unity feedback and stores its offset on a 24 pF input capacitor, so that the summing node returns to the reference within a fraction of a millivolt when the loop closes again. The figure that matters is the wake step: vctrl one reference cycle after the loop closes, minus its value when hold began. Every device is sg13_lv at 1.08 to 1.32 V and -40 to 85 C, and a small SystemVerilog sequencer places the phases against the reference clock.

```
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
```

## Results

The figures below come from the `signoff run signoff/azlf.toml` of one `.ci/run` on a clean clone of commit 24f01a3 (2026-12-21, started 22:03 UTC, on the circuits, benches and model of this release, with the sequencer co-simulated on Verilator). It covers the three corners of the locked limits: typ_1p20V_25C (tt, 1.20 V, 25 C), slow_1p08V_m40C (ss, 1.08 V, -40 C, passives wcs) and fast_1p32V_85C (ff, 1.32 V, 85 C, passives bcs). The op-amp core is drawn, and every bench simulates its extracted netlist (Magic, capacitance only). The other cells are simulated from their schematics with estimated wire loads, so the column Netlist says "extracted core" where a figure rests on the drawn core. Rows with samples use ten fixed-seed mismatch samples and judge the mean plus and minus three sigma. The rows of the specification run at isel and rsel codes 0 and 1; the third range has rows of its own below. Every wake-step figure is vctrl 10 ns before TRACK returns minus vctrl 10 ns before HOLD begins. The definition's instant, one reference cycle after S_t closes, falls just after S_b opens and the pump is enabled at TRACK entry, and the transient that those edges start on vctrl is not in these figures.

| Row | Figure | Limit | Typical | Worst corner | Netlist | Status |
|---|---|---|---|---|---|---|
| function_typical | wake step at 0.6 V, whole circuit with sequencer | within 2 mV | 0.058 mV | (typical only) | extracted core | met |
| function | the same at every corner | within 2 mV | 0.058 mV | 0.109 mV, fast | extracted core | met |
| wake_step | wake step after 50 us at 0.4, 0.6, 0.8 V, 3 sigma | within 2 mV | 0.169 mV at 0.8 V | 0.201 mV, fast, 0.8 V | extracted core | met |
| wake_step_stretch | the same | within 1 mV (stretch) | 0.169 mV | 0.201 mV | extracted core | met |
| offset_before_autozero | op-amp offset stored on C_az, 3 sigma | reported | -3.8 to 3.3 mV | -4.2 to 3.6 mV, fast and slow | extracted core | reported |
| offset_after_autozero | x minus vref in TRACK, 3 sigma | reported | 0.02 to 0.06 mV | 0.063 mV, fast | extracted core | reported |
| hold_droop | change of t' over 50 us of HOLD, fast corner | within 0.5 mV | (fast only) | 0.068 mV at 0.4 V | extracted core | met |
| opamp_gain | op-amp DC gain in the loop | at least 66 dB | 81.4 dB | 78.4 dB, fast, 0.4 V | extracted core | met |
| opamp_phase_margin | loop margin in TRACK, WAKE and with S_b closed | at least 55 deg | 80.3 deg | 72.5 deg, fast | extracted core | met |
| autozero_phase_margin | margin in unity feedback through S_az | at least 55 deg | 93.2 deg | 76.3 deg, fast | extracted core | met |
| pump_mismatch | up against down current, 0.35 to 0.45 V | within 3% | -0.04 to 0.14% | 0.43%, fast | schematic | met |
| increment_up | rise per eight UP pulses against 8 I t / C | within 5% | 1.5 to 1.8% | 2.8%, fast, isel 0 | extracted core | met |
| increment_down | fall per eight DN pulses against 8 I t / C | within 5% | 1.7 to 1.9% | 3.0%, fast, isel 0 | extracted core | met |
| supply_current | supply current while tracking | at most 200 uA | 118.9 uA | (typical only) | extracted core | met |
| input_noise | input noise at 1 MHz, .noise estimate | at most 25 nV/rtHz (stretch) | 18.2 nV/rtHz | 20.9 nV/rtHz, fast | extracted core | met |
| model_agreement | model minus transistors, wake step at 0.4, 0.6 and 0.8 V | within 0.5 mV | -0.133 to -0.079 mV | (typical only) | model against extracted core | met |
| sequencer_bench, sequencer_reset | sequencer testbench in Icarus | 0 failures, 0 unknown outputs | 0, 0 | (no corner) | RTL | met |
| sequencer_routing, sequencer_slack_slow, sequencer_slack_fast | OpenROAD flow of the sequencer, 5% derate | no violation, no negative slack | 0 violations | 0.293 ns slow, 0.124 ns fast (hold) | routed layout | met |

`signoff run signoff/opamp_core.toml` judges the drawn core alone. In the same CI run it passed DRC and LVS, and its row core_gain (DC gain of the extracted core with a 3 pF load, outputs at 0.4, 0.6 and 0.8 V) reads 78.4 to 84.9 dB against at least 66 dB. Its planted fault, a pair drain via on the wrong strip, fails LVS as it must. The core was redrawn for low noise in this release (see Layout).

The project adds rows of its own for the budgets of the architecture, from the same run:

| Row | Figure | Limit | Typical | Worst corner | Netlist | Status |
|---|---|---|---|---|---|---|
| phases_gap | least gap between ordered switch edges | at least 5 ns | 19.5 ns | 18.3 ns, fast | schematic | met |
| phases_reset_bypass | S_b gate while a reset hits TRACK | at most 0.2 V | 0.1 mV | 0.1 mV | schematic | met |
| switch_ron_az, switch_ron_x | on-resistance of S_az and S_x at 0.40 V | at most 10 kOhm | 1.9, 4.7 kOhm | 3.4, 9.1 kOhm, slow | schematic | met |
| switch_ron_t | on-resistance of S_t over 0.4 to 0.8 V | at most 20 kOhm | 6.7 kOhm | 16.7 kOhm, slow | schematic | met |
| drift_rate | drift of the stored offset while tracking | within 3 mV/ms | 0.36 mV/ms | 1.24 mV/ms, fast | extracted core | met |
| pump_mismatch_3sigma | up against down current over ten mismatch samples, 3 sigma, every current | within 3% | -1.98 to 2.40% | 2.92%, slow, isel 0 | schematic | met |
| pump_rout_up, pump_rout_down | output resistance at 16 uA with out at 0.40 V | at least 2 MOhm | 5.1, 12.8 MOhm | 2.9 MOhm, fast (UP) | schematic | met |
| pump_disabled_leakage | pump output current with pump_en low, every current | within 0.5 nA | 0.4 to 1.6 pA | 25 pA, fast | schematic | met |
| pump_idle_leakage | enabled pump output current between pulses, every current | within 0.5 nA | 0.4 to 1.6 pA | 25 pA, fast | schematic | met |
| x_leakage | current into x at 0.40 V from the pump and lf_autozero in TRACK, every current | within 40 pA | 0.8 pA | 19.1 pA, fast, every isel | schematic | met |
| pump_charge_up, pump_charge_down | charge of the first and fourth 0.4 pC pulse of a train into a held output, every current | within 5% | -0.03 to 0.62%, 0.10 to 0.34% | 1.6% fast (UP), 1.5% fast (DN), isel 2 | schematic | met |
| pump_memory_up, pump_memory_down | fourth pulse of a train minus the first, over I t, every current | within 1% | within 0.01% | within 0.02% | schematic | met |
| pump_offset | net charge of simultaneous 2 ns UP and DN pulses over I, first and fourth pair, every current | within 0.2 ns | -0.029 to 0.026 ns | -0.113 ns, fast, isel 2 | schematic | met |
| first_pulse | 100 ns UP pulse one cycle after the enable against I t, every current | within 5% | 0.3 to 0.5% | 1.3%, fast | schematic | met |
| enable_step | vctrl 9 us into TRACK minus the wake read, up and dn low | within 0.1 mV | -0.014 to -0.005 mV | -0.069 mV, fast, 0.8 V | extracted core | met |
| enable_step_rsel1 | enable_step with rsel = 1 | within 0.1 mV | -0.011 to -0.009 mV | -0.047 mV, fast, 0.8 V | extracted core | met |
| hold_droop_rsel1 | hold_droop with rsel = 1 | within 0.5 mV | (fast only) | 0.068 mV at 0.4 V | extracted core | met |
| wake_step_rsel1 | wake step with rsel = 1, no mismatch | within 2 mV | 0.146 mV at 0.8 V | 0.195 mV, fast, 0.8 V | extracted core | met |
| hold_supply_current | supply current of the IP in HOLD, 0.6 V held | reported | 119.2 uA | 120.9 uA, fast | extracted core | reported |
| rezero_step | largest step over three re-zero passes, 0.6 V held, no mismatch | within 2 mV | 0.093 mV | 0.195 mV, fast | extracted core | met |

The third range (isel = rsel = 2 unless the row says otherwise) has these rows of its own, on the limits of the locked rows of codes 0 and 1, from the same run:

| Row | Figure | Limit | Typical | Worst corner | Netlist | Status |
|---|---|---|---|---|---|---|
| pump_mismatch_isel2 | up against down current at 1 uA, 0.35 to 0.45 V | within 3% | 0.27 to 0.37% | -0.28%, slow | schematic | met |
| increment_up_isel2 | rise per eight UP pulses at 1 uA and 2.6 MOhm | within 5% | 2.0% | 2.9%, fast | extracted core | met |
| increment_down_isel2 | fall per eight DN pulses at 1 uA and 2.6 MOhm | within 5% | 1.9% | 3.6%, fast | extracted core | met |
| opamp_gain_rsel2, opamp_gain_isel2 | op-amp DC gain with rsel = 2 at every isel, and with isel = 2 at rsel 0 and 1 | at least 66 dB | 81.4 dB | 78.4 dB, fast, 0.4 V | extracted core | met |
| opamp_phase_margin_rsel2, opamp_phase_margin_isel2 | loop margin in TRACK, WAKE and with S_b closed, the same pairings | at least 55 deg | 80.3 deg | 72.5 deg, fast | extracted core | met |
| hold_droop_rsel2 | hold_droop in the third range | within 0.5 mV | (fast only) | 0.067 mV at 0.4 V | extracted core | met |
| wake_step_rsel2 | wake step in the third range, no mismatch | within 2 mV | 0.123 mV at 0.8 V | 0.169 mV, fast, 0.8 V | extracted core | met |
| enable_step_rsel2 | enable_step in the third range | within 0.1 mV | -0.005 to 0.044 mV | -0.089 mV, fast, 0.8 V | extracted core | met |
| supply_current_isel2 | supply current while tracking in the third range | at most 200 uA | 118.9 uA | (typical only) | extracted core | met |

The rows pump_mismatch_3sigma, pump_charge, pump_memory, pump_offset, first_pulse, x_leakage and both leakage rows above run at isel 0, 1 and 2. At isel = 2 alone pump_mismatch_3sigma reads -2.65 to 2.68% at the fast corner, and pump_offset -0.113 to 0.052 ns at the fast corner.

The spec group of this sign-off run took 1,509 s on 8 cores and the whole `.ci/run` 1,641 s. Its three planted faults are each caught: the isel sink leg of the pump one source finger short, C_az drawn 8 um square instead of 126.5 um, and a decode slip in the sequencer. signoff/opamp_core.toml catches the fourth, a pair drain via on the wrong strip. Both configurations end with SIGNOFF PASS, and signoff/pending lists nothing.

## Model

model/wake.py gives the wake step as the sum of its causes, from block simulations that the model bench (`python3 -m model.bench`, the command bench model) runs at the corner on the same netlists: the op-amp's input error against its output level, the step that S_az leaves on n, the capacitances of the switch network, the leakage into t, the C_I island, x and n, the islands after a hold entry with the real op-amp, and the charge that the switches put on x at wake with x held by an ideal integrator. The bench then runs the whole circuit's wake testbench at 0.4, 0.6 and 0.8 V and prints the model minus the transistors. The model gives the step at the wake testbench's instants (see Results), so neither column of the table below, nor the row model_agreement, contains the transient that S_b's opening and the pump enable start at TRACK entry. doc/error_budget.rst splits the wake step among its terms at every corner and level (`make budget`).

| Corner | Model at 0.4, 0.6, 0.8 V | Transistors at 0.4, 0.6, 0.8 V | Noise, 3 sigma (estimate) |
|---|---|---|---|
| typ_1p20V_25C | -0.142, -0.076, 0.067 mV | -0.011, 0.058, 0.146 mV | 0.22 mV |
| slow_1p08V_m40C | -0.064, -0.203, -0.291 mV | 0.012, 0.058, 0.112 mV | 0.18 mV |
| fast_1p32V_85C | -0.118, -0.027, 0.102 mV | 0.036, 0.108, 0.196 mV | 0.27 mV |

Both columns come from one `make budget` run on the circuits of this release (2026-12-21, 22:48 UTC). The transistor figures are nominal, without mismatch. The model reads 0.08 to 0.15 mV below the transistors at the typical and fast corners, and up to 0.40 mV below them at the slow corner with 0.8 V held, where it read 0.054 mV low before the noise work and the third range. The gap lies in the model's injection term, which moved with the new core and with S_b's narrower PMOS while the transistor steps did not, and its cause is not found yet (design note Model: the slow corner after the noise work). Only the typical corner is a row (model_agreement). The noise column is an estimate: the integrated noise on n in HOLD from .noise, which S_az samples at each of the two auto-zeros that a wake step spans. ngspice's transient runs are noiseless, so no wake row contains it.

`make wake-noise JOBS=3` (outside CI) sets a transient beside the noise column. wake_noise/netlist.py writes copies of lf_core, lf_top and the wake testbench into build/wake_noise/netlist, in which a source in series with vref feeds the op-amp's inp, and the command bench wake_noise/bench.py draws that source for each seed as a PWL of 10 ns steps, shaped to the input-referred density table of a .noise run at the same corner (the op-amp in unity feedback through S_az and C_az, driven in series with inp). The source covers 9.6 kHz to 50 MHz, about fourteen times the auto-zero loop's 3.6 MHz bandwidth, and its rms at inp is 195 uV (seed 1). Above that bandwidth the table rises, because noise that reaches n from outside the op-amp's input is referred through a falling gain. At typ_1p20V_25C with 0.6 V held, ten seeds give a transient 3 sigma of 0.50 mV against 0.22 mV from the model, and their mean lies 0.03 mV below the noiseless step of 0.058 mV (seed 1 at zero density). Both are estimates, from the `make wake-noise` run of 2026-12-21 on commit 12a7a1f with the extracted core, tabulated in doc/noise_transient_table.rst. The transient reads about twice the model, because each of the two readings of vctrl also carries the op-amp's noise through the closed loop (design note Model: noise at the reads of the wake step).

model/loop_margin.py gives the phase and gain margins of the sampled multiplier loop for every pairing of isel and rsel, with R_z, C_I and C_p measured at res and cap wcs, typ and bcs. The datasheet (doc/datasheet.rst) tabulates them, with the main curves that doc/plots.py draws from a sign-off run.

## Tools

The project needs these tools on the path. The machine image provides them, and `.ci/run` installs the Python test runner and gdstk.

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. It runs every bench at every corner and judges each row. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. |
| ngspice 45 with d_cosim | Benches, with the sequencer co-simulated on Verilator |
| Verilator 5 | The sequencer, compiled for d_cosim by `ngspice vlnggen` (`make rtl`) |
| Icarus Verilog 13 | The sequencer's self-checking testbench and reset test |
| OpenROAD-flow-scripts in `$FLOW_HOME` | The kit's stock flow for the sequencer, at the slow and fast corners |
| Python 3 with pytest and numpy | Sizing from the gm/ID tables, the model, and the project's own tests; `.ci/run` installs pytest and numpy from Debian when they are missing |
| matplotlib for Python 3 | The datasheet's curves (`make plots`), outside CI; Debian's python3-matplotlib |
| KLayout's Python module with gdstk | The layout script of the op-amp core, which takes the kit's PCells through KLayout and places them with gdstk; `.ci/run` installs gdstk |

## Build and test

Run these from the top of the repository, with the PDK in `$PDK_ROOT`:

```
make          # gm/ID tables, device sizes, the sequencer, and the wake step at typical
make test     # own tests, the sequencer testbench, then signoff run on each configuration
make crossings JOBS=3   # shortest benches at the crossings of the ranges, outside CI
make budget   # the model bench at the three corners and the error-budget table, outside CI
make flow     # the sequencer through the kit's stock OpenROAD flow, outputs under build/flow/run
make plots    # the datasheet's curves from a sign-off run's values and model record
```

`make` prints the sizes that the cells carry, then the wake figures of one run at the typical corner with 0.6 V held. `make test` ends with the sign-off verdicts of `signoff/azlf.toml` and `signoff/opamp_core.toml`.

## Layout

Only the op-amp core is drawn. layout/lf_opamp_core.py takes the kit's PCells from SG13_dev (pmos, nmos, rppd and cmim), writes each one to its own GDS through KLayout's Python module, and places and wires them with gdstk. `make layout` writes build/gds/lf_opamp_core.gds, and `make layout-png` redraws doc/lf_opamp_core_layout.png.

![Layout of lf_opamp_core](doc/lf_opamp_core_layout.png)

The block measures 149.1 by 73.3 um (10,928 um2), and the 7.8 pF Miller capacitor takes its left half. On the right, the PMOS mirror bank (xmref, xmtail, xm7 and xmbp, 60 fingers of 6.43/2 um) sits in two rows that face one shared gate bar, inside a ring of ties that holds the bank's n-well at vdd. The tail and xm7 are mirrored about the centre line of each row and take their gates from ib, the far end of the 200 kOhm filter from iop. The diode xmref and xmbp hold the last strip of each row, where a cut in the gate bar keeps their gates on iop. Below the bank the input pair has its own n-well, tied to tail. Its 18 fingers run dummy, four groups of A, B, B, A, and dummy in one row (A is xm1, B is xm2), so that the two devices share one centroid, and the dummies have gate, source and drain on d1. The cascodes xm3c and xm4c and the mirror pair xm3 and xm4 are mirrored about the same line, with xm3 and xm4 on one shared vss strip. The second stage (xm6, and xm6c in four rows of eight fingers) and the nulling resistor lie left of the middle, next to the capacitor. Below a substrate rail run the six rppd legs of the 120 kOhm cascode bias resistor and the ten legs of the filter, whose ends rise on third metal at the right of the block.

`signoff run signoff/opamp_core.toml` judges the drawn core: the kit's KLayout DRC deck finds no violation (antenna and density rules are not run), LVS matches all 17 devices and the six ports, and the extracted core alone meets the core_gain row. In a run of that configuration on the redrawn core (2026-12-21), extraction adds 379 fF of wiring capacitance, most of it on ib along the filter legs (122 fF) and on out (92 fF, including the bottom plate of C_c). The high-impedance nodes carry 11.3 fF (d2) and 14.4 fF (d1), and core_gain reads 78.4 to 84.9 dB. Every bench of `signoff/azlf.toml` simulates the extracted netlist of the core in place of its schematic. The core had no estimated wire loads of its own, and the loads between blocks in cells/lf_core.spice stay.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply for every block |
| ibias | input | 2 uA into the pin | reference current, sunk by an NMOS diode |
| vref | input | 0.40 V | op-amp non-inverting input and hold clamp |
| up, dn | input | CMOS | phase-detector pulses; up raises vctrl |
| isel1, isel0 | input | CMOS | pump current code: 0 gives 4 uA, 1 gives 16 uA, 2 and 3 give 1 uA |
| rsel1, rsel0 | input | CMOS | zero resistor code: 0 gives 1.3 MOhm, 1 gives 0.65 MOhm, 2 and 3 give 2.6 MOhm; the shorting switches are open whenever S_r is |
| clk_ref | input | CMOS, 160 kHz | sequencer clock |
| rst_n | input | CMOS | asynchronous reset into HOLD, on a falling edge |
| sleep | input | CMOS | hold request, synchronised in the sequencer |
| rezero | input | CMOS | re-zero mode, synchronised in the sequencer: while it is high, a pass through HOLD follows every 16 cycles of TRACK |
| vctrl | output | 0.4 to 0.8 V | control voltage, for a 0.5 pF load |
| ready | output | CMOS | high in TRACK and through a re-zero pass; falls at once with sleep or reset and rises only with the pump enable, on a rising edge of clk_ref |

## Operation

In TRACK the op-amp, with C_az in series with its inverting input, integrates the pump current on R_z and C_I in parallel with C_p. An UP pulse draws current out of the summing node x, so vctrl rises. When sleep is asserted, the sequencer passes through PUMP_OFF for one cycle and enters HOLD. At hold entry lf_phases opens S_r, then S_t, then closes S_x and then S_az, with about 20 ns between edges. The op-amp then sits in unity feedback at vref plus its offset, which C_az stores, while C_I holds the control voltage on t'. HOLD lasts as long as sleep is high, and at least two cycles. At wake S_az opens, then S_x, and S_t closes, so the loop closes through C_p alone while the output slews to the held level. On the falling clock edge half a cycle later S_r joins C_I again, together with S_b, which bypasses R_z with 150 kOhm. t and C_I then share within about 0.4 us the charge that S_t left on C_p when it opened at hold entry. One cycle after wake the sequencer returns to TRACK, and lf_phases opens S_b before it enables the pump. S_b is also closed in PUMP_OFF.

| Phase | Gray code | Pump | S_r | S_b | S_t | S_x | S_az | ready |
|---|---|---|---|---|---|---|---|---|
| TRACK | 00 | on | on | off | on | off | off | 1 |
| PUMP_OFF | 01 | off | on | on | on | off | off | 0 (1 in a re-zero pass) |
| HOLD | 11 | off | off | off | off | on | on | 0 (1 in a re-zero pass) |
| WAKE | 10 | off | off, on after half a cycle | as S_r | on | off | off | 0 (1 in a re-zero pass) |

Sleep also cuts the pump enable and ready at once, so no pulse reaches the filter once sleep is high, even with a stopped reference. They return on a rising edge of clk_ref that enters or stays in TRACK, never between edges: after a sleep that has passed the two-flop synchroniser of sleep, on the edge that enters TRACK, which is the fourth after sleep falls at the earliest (two synchroniser edges, then WAKE, then TRACK), and after a pulse too short for the synchroniser, on the second at the earliest. ready rises only together with the pump enable, so the phase detector leaves reset exactly when the pump is enabled and in step with the reference, also when sleep arrives too late in HOLD or WAKE to stop the next TRACK.

## Re-zero mode

While rezero is high, the sequencer re-zeroes the op-amp by itself. After 16 cycles of TRACK (100 us at 160 kHz) it passes through PUMP_OFF, two cycles of HOLD and WAKE, exactly as a minimum sleep pass does, and returns to TRACK. A pass takes four cycles, and one begins every 20 cycles. Each stretch of TRACK is then 100 us long, within the drift limits under Using the filter at every corner, so the length of tracking is no longer bounded by drift.

ready stays high through a re-zero pass, so the phase detector and the feedback divider keep running and only the pump is gated. If ready fell, the divider would restart on an arbitrary oscillator edge, up to 62.5 ns off at N = 100, which is a 0.25 pC kick at 4 uA in every pass. The pulses that the phase detector gives during a pass are dropped, so the loop runs open for four cycles. ready and the pump enable are two registers, and each rises only on a rising edge of clk_ref.

| Register | Rises | Falls |
|---|---|---|
| pump_en | on a rising edge that enters or stays in TRACK, at least a cycle after sleep falls | at once with sleep or reset, and on the rising edge that leaves TRACK |
| ready | together with pump_en, never in a re-zero pass | only at once with sleep or reset, never on a clock edge |

rezero passes a two-flop synchroniser, as sleep does. A 4-bit counter counts the cycles of TRACK and saturates, so a rezero that rises after 16 or more cycles of TRACK starts PUMP_OFF on the third rising edge of clk_ref after it rises. The other cases are defined as follows:

- rezero that falls during a pass lets the pass run to its end. A fall within the last two cycles of TRACK can still start one pass, because of the synchroniser.
- rezero that rises during a sleep pass or in a short TRACK starts the first re-zero pass once TRACK has lasted 16 cycles, counted from its start.
- Sleep during a re-zero pass cuts ready and the pump enable at once. A sleep that rises in PUMP_OFF, or in the last cycle of TRACK before it, keeps HOLD for as long as it is high, as in a sleep pass. A sleep that rises in HOLD or WAKE comes too late to keep HOLD, so WAKE, one or two cycles of TRACK with the pump off and ready low, PUMP_OFF and HOLD follow. Either way the sequencer ends in the normal sleep HOLD with ready low.
- A sleep pulse that is too short for the synchroniser leaves the pass as it is, but ready stays low until the pump returns in TRACK.
- Reset and a stopped clock act as in every other phase. Reset enters HOLD with ready low, and with the clock stopped sleep still cuts ready and the pump enable at once.

With rezero low the sequencer behaves cycle for cycle as without the mode. The sequencer testbench checks every case above against its own phase model, with sleep, reset and a stopped clock in every phase of a re-zero pass, and times three passes from the outputs alone.

The rezero testbench tracks with rezero high and up and dn low through three passes. It reads the step of each pass as the wake testbench reads the wake step: vctrl 10 ns before TRACK returns minus vctrl 10 ns before PUMP_OFF. The row rezero_step takes the largest of the three, at 0.6 V held, without mismatch. The figures below come from the CI run of the Results (extracted op-amp core).

| Corner | Largest step of three passes |
|---|---|
| typ_1p20V_25C | 0.093 mV |
| slow_1p08V_m40C | 0.070 mV |
| fast_1p32V_85C | 0.195 mV |

A pass also gives back the drift of the 16 cycles of TRACK before it, so the step is largest at the fast corner, where the drift is fastest. With up and dn low, vctrl moves the other way in TRACK, which the phase detector corrects in a closed loop.

## Using the filter

Use isel = rsel. The three pairings trade acquisition speed for spur and noise bandwidth:

| Pairing (isel = rsel) | Current, R_z | Crossover | Sampled phase margin | Gain margin | Use |
|---|---|---|---|---|---|
| 0 | 4 uA, 1.3 MOhm | 15.4 to 17.2 kHz, near f_ref / 10 | 54.4 to 55.6 deg | 11.4 to 11.6 dB | the default |
| 1 | 16 uA, 0.65 MOhm | 35.9 to 40.5 kHz | 36.7 to 38.2 deg | 3.1 to 4.0 dB | short acquisition bursts; bound the oscillator gain |
| 2 | 1 uA, 2.6 MOhm | 7.3 to 8.2 kHz, near f_ref / 20 | 58.8 to 60.2 deg | 20.9 to 21.8 dB | long tracking with low spurs |

The margins come from the model bench of the sign-off run in the Results (model/loop_margin.py, passives at res and cap wcs, typ and bcs, N = 100, 2 MHz/V). Code 3 of either select behaves as code 2. A mixed pairing is stable except 16 uA with 1.3 or 2.6 MOhm, but its margins are lower; the datasheet lists all nine.

The proportional step I R_z exceeds the output range for a pulse longer than 200 ns at 4 uA, 50 ns at 16 uA or 800 ns at 1 uA, so long acquisition pulses saturate the output for a while.

The filter places these requirements on the multiplier around it:

- ready low must hold the phase detector and the feedback divider in reset, and its rise releases both. Otherwise TRACK enables the pump onto a phase-detector pulse that has grown through the whole hold. The first comparison then comes one reference cycle after TRACK begins, and the row first_pulse shows that this pulse carries its full charge.
- clk_ref must run until the sequencer has reached HOLD, two to four cycles after sleep rises. A reference that stops earlier leaves C_I connected to the disabled pump.
- Leakage into the op-amp input moves the stored offset while the loop tracks, and the drift appears whole in the next wake step. Keep each stretch of TRACK within the lengths below, which hold the drift within 0.3 mV (the drift testbench in the sign-off run of the Results, extracted op-amp core, any held level). For a longer stretch, hold rezero high (see Re-zero mode).

| Corner | Drift | Longest TRACK for 0.3 mV |
|---|---|---|
| typ_1p20V_25C | 0.36 mV/ms | 830 us |
| slow_1p08V_m40C | 0.11 mV/ms | 2,700 us |
| fast_1p32V_85C | 1.24 mV/ms | 240 us |

The IP draws the same supply current in HOLD as in TRACK, because every leg of the pump steers its current in every phase. The TRACK figures come from the current testbench (the typical one from the CI run of the Results, slow and fast from `signoff sim signoff/azlf.toml current` at those corners, 2026-12-21), the HOLD figures from the row hold_supply_current of the CI run, all with the extracted op-amp core and the bias reference included.

| Corner | TRACK | HOLD |
|---|---|---|
| typ_1p20V_25C | 118.9 uA | 119.2 uA |
| slow_1p08V_m40C | 117.2 uA | 117.6 uA |
| fast_1p32V_85C | 120.7 uA | 120.9 uA |

## Design choices

Every resistor is rppd and every capacitor is cap_cmim. The filter network of C_I (30 pF), C_p (2 pF) and the 3.5 pF from x to vss takes 35.5 pF of the 40 pF that the specification allows it. C_az (24 pF), the 7.8 pF Miller capacitor of the op-amp and the pump's decoupling of its cascode lines (3.75 pF) lie outside that bound. Leakage into n moves the stored offset at I / C_az while the loop tracks, and most of it is the gate current of the op-amp's input pair, so C_az grew with the pair's gate area when the pair was made larger for low noise.

S_t, S_r and S_b are transmission gates of L = 0.5 um. The channel charge that S_t leaves on t when it opens at hold entry stays on C_p through HOLD and returns at wake, so its channel is as short as the slow corner allows for 20 kOhm over 0.4 to 0.8 V. A minimum-length gate would not conduct in the middle of that range at the slow corner. S_b and its 150 kOhm resistor let t and C_I share what remains before the read, and the resistor keeps a zero in the loop while S_b is closed. The rsel switch keeps L = 1 um, and it opens with S_r at hold entry and closes with S_r in WAKE, because with both ends on the held island its gate would leak into the island. S_az and S_x are NMOS at 0.40 V, and neither has a dummy, because a dummy held on through TRACK leaks gate current into C_az or x. S_x is the narrowest device that keeps 10 kOhm at the slow corner (0.5 by 0.3 um), and the charge it leaves on x at wake ends on C_I and C_p, about 0.03 mV.

The pump's current sources never switch. Each leg's sources feed one node, and a pulse steers their current from a dump cascode to the out cascode through a switch in the source of each, so the large sources neither charge nor discharge at an edge and each pulse of a train starts alike. Between pulses the source of the out cascode is parked on out, and the charge that it gives at turn-on returns to out at turn-off. The two gates of a leg come through paths of equal delay and cross where both switches conduct, so the node under them never floats. The sources are sized by Pelgrom's law (3.64 by 10 um NMOS, 4.03 by 6 um PMOS fingers of 2 uA), and their area costs no pulse charge. UP against DN compares two pairs of mirrors whose cascodes all drain near out: the DN legs mirror the PMOS source reference, and the UP legs an NMOS diode that eight more source fingers feed. The PMOS out cascodes sit in wells tied to their own sources, and the PMOS switches are narrow, so that little leaks into x at 85 C. The gate lines stay live while pump_en is low, and pump_en gates only the switch decode, so the enable moves no bias line. Every leg steers its current in every phase, which costs about 36 uA over a pump that only conducts during pulses.

## Repository

| Folder | Content |
|---|---|
| cells/ | one SPICE subcircuit for each block, and lf_core and lf_top that connect them |
| rtl/ | the sequencer |
| benches/ | ngspice testbenches and the co-simulation wrapper of the sequencer |
| sizing/ | the gm/ID sweep and the sizing scripts |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| layout/ | the layout script of the op-amp core and its picture script |
| crossings/ | the configuration and collector of the crossing runs |
| model/ | the Python model of the wake step and of the sampled multiplier loop, its block decks and its bench |
| flow/ | the OpenROAD flow script of the sequencer, its constraints and report readers |
| tests/ | own tests, their inputs and the planted faults |
| doc/ | the datasheet and its figures with their script, the error budget, the design review, the crossing runs, the layout picture and the notes on design failures |

The design notes in doc/notes/ describe each design failure met so far, with its cause and fix.
