# Wake testbench: the stop at the pump enable

The wake testbench runs on for 9 us after ready rises, so that it also reads the control voltage once lf_phases has enabled the pump (enable_step_mv). Until the cause below was found, it ended 10 ns after TRACK began.

## Failure

The nominal run at slow_1p08V_m40C with 0.4 V held stopped at 94.77 us with "Timestep too small ... trouble with node vref". That is about 25 ns after ready rises, as lf_phases enables the pump. The wake rows run that corner and level with mismatch samples only, which all passed, so the model bench, which runs every level without mismatch, met it first. The pump still clamped its current-source gate lines while pump_en was low.

## Cause

The message does not name the node where the iteration fails. vref is simply the first node of the testbench that no source fixes. With the line of the reference current placed ahead of the reference source, the same run stops at the same time and names ibias. In runs that got past the enable, vref moved by less than 1 uV.

The lines that do move are the pump's bias lines. While pump_en was low, each gate line sat clamped to its rail together with its decoupling capacitor (1.5 pF on a sink gate, 1.35 pF on a source gate). When pump_en rose, the pass gates connected those capacitors to ipn and ipp. ipn fell from 0.44 to 0.05 V and ipp rose from 0.53 to 0.92 V within 1 ns. Newton's iteration failed on the step across this edge, and it did not converge again on any shorter step, down to 1.25e-19 s. A larger iteration limit (itl4=100) and a loose truncation test (trtol=1e6) did not help, so it is the iteration that fails and not the step control. Because the run was on the edge of failing, changes that have nothing to do with the fault moved it. Trapezoidal integration, 10 pF on vref, and vref tied straight to its source all ran through, while 1 pF beside the source did not.

The same charge sharing left the first pulse after the enable short (see Charge pump: the first pulse after enable).

## Fix

The pump now keeps its gate lines live, and pump_en gates only the switch decode, so the enable no longer moves a bias line (ipp by 0.4 mV at the fast corner). The testbench keeps vref on 0.4 V through 200 Ohm with its 10 fF of wire, and it has no added option or capacitor. The nominal runs at the three corners with 0.4, 0.6 and 0.8 V held, with rsel at 0 and at 1, and three mismatch samples at slow_1p08V_m40C with 0.4 V held all ran through to 9 us into TRACK (signoff sim of the wake testbench, extracted core, the other cells from their schematics).

A wake run now simulates 103.8 us instead of 94.76 us. With both versions of the testbench run side by side on a loaded machine, one run took 68 to 70 s of one core against 63 to 66 s before.
