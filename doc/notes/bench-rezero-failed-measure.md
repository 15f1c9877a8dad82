# Re-zero testbench: a search that starts from a failed measure

The rezero testbench finds each pass from a fall of pump_on and its next rise, and starts each search where the previous pass ended. A trial deck for the measurement showed that `meas tran t when v(a)=0.5 rise=1 td=$&t0` with t0 at -1, the value that a failed measure had left, searched from t = 0 and found the first rise of the run.

## Cause

ngspice keeps the old value of a measure that fails, and it accepts a negative td. A pass that is missing from a run would then have been read from an edge of an earlier pass, and the step would have looked valid.

## Fix

Every time starts at -1 for each pass. The fall is searched only once the previous pass has been found, and the rise only after a fall later than 10 ns. With fewer than three passes, or with ready low anywhere from the first pass to the end of the third, the measurement prints no figure, so the row fails. The unit tests of the measurement run an ideal circuit with two passes and with ready falling, and expect no figure.
