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

## Fifth attempt

The excess came from the pump's memory between the pulses of a train, and from a testbench C about 1% high (see Increment: why the DN figure reads high with isel = 1). The PMOS compensation had been set on a first pulse, so the later pulses of a train carried too much charge. Lowering it from 5 to 4.5 fF a finger brings increment_down to 3.98% at typical, 1.57% slow and 2.73% fast with isel = 1, while pump_charge_down reads -4.00% at worst, within its 5%. The row is met with about 1% of margin. At the crossing ff, 1.32 V, 85 C with wcs capacitors it still reads 6.5%.

## Later change

The pump no longer switches its sources, and its compensation capacitors are gone (see Charge pump: steered legs on sources that never switch). With the steered pump both increments read at most 3.6% at the three corners (fast, isel = 0, CI run of 2026-12-21) and 3.0% at the five crossings (make crossings of 2026-12-21).
