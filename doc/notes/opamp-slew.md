# Op-amp: slew rate

The tail current of lf_opamp_core charges C_c during a large step, and C_c is held at 2.5 pF by the 40 pF MIM budget of the IP.

## What failed

With a 6 uA tail and the pair at gm/ID 18, a 0.4 V step in unity feedback into 3 pF rose at 1.97 V/us, under the 2 V/us budget.

## Cause

6 uA into 2.46 pF is only 2.4 V/us before the parasitic capacitance and the end of the step are counted, so the margin was too thin.

## Fix

The tail went to 8 uA and the pair to gm/ID 13.7, which keeps gm, and so the unity-gain frequency, where it was. The same step now rises at 2.3 V/us and falls at 3.1 V/us, and the supply current grew by 2 uA.
