# Model: noise at the reads of the wake step

The model's noise term is 3 times hypot(settle, follow) times the integrated noise on n in HOLD, which S_az samples at each of the two auto-zeros that a wake step spans. `make wake-noise` checks it with a transient whose op-amp input carries a seeded source shaped to the input density of .noise.

## What failed

At typ_1p20V_25C with 0.6 V held, the ten seeds of `make wake-noise` spread the wake step by 0.343 mV (standard deviation), a transient 3 sigma of 1.03 mV, against 0.52 mV from the model bench at the same corner. The transient is twice the model.

## Cause

The wake step is the difference of two single readings of vctrl, one as hold begins and one a reference cycle after wake. At both instants the loop is closed, so each reading also carries the op-amp's noise as it is at that moment, amplified by the loop's noise gain. The model counts only the noise that S_az samples onto C_az.

Two figures of the same runs point to this. The enable step, which is two readings of vctrl 9 us apart with the same stored offset in both, spreads by 0.286 mV, which is about 0.20 mV for each reading. Taking two such readings out of the wake step's variance leaves about 0.19 mV, close to the model's 0.17 mV for one sigma. The stored offset itself (n - x at the end of HOLD) spreads by 73 uV, against 104 uV that .noise gives on n within the source's band with x on an ideal source. In the circuit, x sits behind S_x, and part of the noise of n reaches x through C_az. Ten seeds fix a standard deviation only to about a quarter, so these comparisons are rough.

A .noise run of the noise testbench's TRACK circuit with its output moved to t (typ_1p20V_25C, 0.6 V, run by hand) gives a gain of 2.3 to 2.9 from vref to t between 0.1 and 1 MHz, and 0.19 mV rms on t between 9.6 kHz and 50 MHz, which agrees with the spread of the enable step.

## Fix

Not made here, because the op-amp core is being redesigned for lower noise and the figures will be rerun on it. The model's noise term can add the two readings, each the integrated noise on t in TRACK from .noise. If the oscillator is taken to average vctrl over a reference cycle, a wake step read as that average would shed most of this noise.
