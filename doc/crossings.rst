Crossings of the ranges
=======================

The three sign-off corners move process, supply, temperature and the passives together. The crossings
pair them the other way round, where the ranges allow it, to find the cases that those corners hide:
slow transistors with bcs passives when cold, fast transistors at the low supply when hot, fast
transistors with wcs passives at the high supply, and the skewed processes (sf and fs) at 1.20 V and
25 C for the blocks whose figures set NMOS against PMOS. Each block's shortest testbench runs once at
each crossing without mismatch, with the extracted op-amp core and the other cells on the schematic, as in
CI. The run is not part of CI.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Blocks
     - Crossings
     - Parameters
   * - pump, pump_offset, pump_charge
     - lf_bias, lf_pump
     - all five
     - out at 0.35, 0.40 and 0.45 V, isel 0 and 1
   * - first_pulse
     - lf_bias, lf_pump
     - all five
     - isel 0 and 1
   * - x_leakage
     - lf_bias, lf_pump, lf_autozero
     - all five
     - isel 0 and 1
   * - increment
     - lf_core with the sequencer
     - all five
     - isel 0 and 1
   * - wake
     - whole circuit with the sequencer
     - all five
     - vhold 0.4, 0.6 and 0.8 V
   * - phases
     - lf_phases
     - ss cold, ff at 1.08 V, ff wcs
     -
   * - switch_ron
     - lf_autozero, lf_filter
     - ss cold, ff at 1.08 V, ff wcs
     -
   * - loop, autozero
     - lf_opamp_core with the pump and filter as load
     - ss cold, ff at 1.08 V, ff wcs
     - loop at isel, rsel and vctrl of its rows
   * - current
     - whole circuit with the sequencer
     - ss cold, ff at 1.08 V, ff wcs
     - isel 0 and 1

Running
-------

Run the crossings from the top of the repository::

    make crossings JOBS=3

The target builds the sequencer, then runs ``signoff sim`` three times on
``crossings/azlf_crossings.toml``, once for the single-block testbenches, once for the pump testbenches,
the leakage into x and increment, and once for wake. That configuration includes the sign-off configuration and adds the five crossings
as corners, so every bench and row is the one that CI runs. It sits outside ``signoff/`` because CI runs
every configuration there. Each call writes its command line and everything that ``signoff sim``
prints to ``build/crossings/NAME.log``, and its runs to ``build/crossings/NAME/``.

A missed row makes ``signoff sim`` exit with an error, so make goes on past it. The script
``crossings/collect.py`` then reads the logs and writes the table below. It fails, and writes nothing,
when a log is cut short, when a testbench or parameter set is missing at a crossing, or when signoff
cut a list of figures short.

Reading the table
-----------------

The verdicts are those of ``signoff sim`` itself: each row of the sign-off configuration that the
crossings reach is listed with the line that ``signoff sim`` printed for it, which names its worst
point over all five crossings. Misses repeats every row that was not met, and every run that failed.
Note that ``signoff sim`` applies a row limited to one corner (hold droop at the fast corner, supply
current at the typical corner) to every crossing here, and that rows judged over mismatch samples do not
run, because the crossings have none.

Below the verdicts, every figure that a testbench printed is listed as ``signoff sim`` printed it (five
significant digits), one column for each crossing. A figure printed more than once, such as the phase
margin of each loop copy of the loop bench, is given as its least and greatest value. A run that failed
reads ``run failed``.

Where a block misses a row at a crossing, mend the block and keep that case as a row, or list the
miss in the pending list.

Results
-------

The table below comes from one ``make crossings JOBS=8`` run on 2026-12-21 (17:31 UTC) on the circuits of
this release, with the steered pump and the sequencer co-simulated on Verilator. Every row is met at every
crossing.

.. include:: crossings_table.rst
