# Op-amp: DC gain at the fast corner

lf_opamp_core has a cascoded NMOS mirror in the first stage and a cascoded NMOS second stage. One bias voltage (vb) drives every cascode gate, and the budget asks for 72 dB at every corner and output level.

## What failed

With the PMOS mirror at L = 1 um and vb set 0.17 V above a cascode replica, the op-amp reached 77 to 78 dB at typical but only 69.6 to 71.8 dB at ff, 1.32 V, 85 C.

## Cause

The devices under the cascodes sat at a Vds of 0.14 V at that corner, where an NMOS at gm/ID 10 has an intrinsic gain near 6, so the cascodes multiplied a small output resistance. In the second stage the 1 um PMOS load then set the output resistance, and it falls with temperature.

## Fix

The resistor under vb was raised from 85 to 120 kOhm (0.24 V at 2 uA), which lifts the Vds under the cascodes to about 0.2 V, and every PMOS mirror member went to L = 2 um. Over vout of 0.4 to 0.8 V the op-amp alone now gives 82.1 to 85.3 dB at typical, 79.5 to 85.5 dB at ss, 1.08 V, -40 C, and 79.6 to 80.6 dB at ff, 1.32 V, 85 C. Note that the cascode in xm4c keeps only 0.16 V at the fast corner, so vb must not rise further.
