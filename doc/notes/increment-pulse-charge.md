# Increment: charge of a pulse train into the loop

The increment testbench sends eight pulses of 0.4 pC, one a reference cycle, into a tracking filter and compares the change of vctrl with 8 I t / C. I is the nominal 4 or 16 uA, t the pulse width at the pump pin and C the feedback capacitance of a filter copy in the same run. The rows allow 5%.

## Attempts

| Attempt | Change | typical, isel = 0 (UP / DN) | typical, isel = 1 (UP / DN) | fast, isel = 1 (UP / DN) |
|---|---|---|---|---|
| 1 | first pump, 2 pF from x to vss | -0.1% / -4.8% | -42% / -62% | not run |
| 2 | gate charge compensation and decoupling in lf_pump (see the pump note on charge per pulse) | +2.2% / +2.5% | x left 0.30 to 0.50 V (0.297 V) | x left the range (0.287 V) |
| 3 | 3 pF from x to vss, C_az reduced to 2 pF to stay within 40 pF of MIM | not rerun | +0.4% / +5.7% | +12.4% / -6.0% |
| 4 | stacked sink switches, so that the enabled pump no longer leaks 6 nA between pulses at the fast corner (see the pump note on idle leakage) | +2.5% / +2.7% | +0.9% / +5.7% | +1.5% / +5.8% |

Attempt 1 lost the start of every pulse, because each current source rebuilt its channel from a high-impedance gate line. Attempt 2 cured that, and the full 16 uA then reached x within 25 ns, which pushed x out of the pump's compliance. Attempt 3 held x between 0.31 and 0.49 V.

Attempt 4 also brought the slow corner in, at +1.9% / +1.4% with isel = 0 and +0.4% / +2.9% with isel = 1, and the fast corner with isel = 0 reads +4.2% / +4.5%.

## What is still wrong

The DN figure with isel = 1 reads 5.7% high at typical and 5.8% at the fast corner, against 5%, so the row increment_down stays open with that figure. A single 25 ns DN pulse into a held output (pump_charge testbench) delivers 2.2% too little at typical, so the excess comes from the filter around the pump, not from the pump alone. The difference is not explained yet. Suspects are the swing of x during the pulse (0.40 to 0.49 V), which the held-output testbench does not have, and the state that one pulse leaves for the next.
