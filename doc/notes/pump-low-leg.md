# Charge pump: the 1 uA leg of the third range

The third range (isel code 2 or 3) runs one steered leg of 1 uA on each side and steers the unit and isel legs into their dummies. The leg keeps the density of the others and the spread of the 4 uA unit leg, so each source is one finger of twice the length: two NMOS fingers of 3.64 by 10 um in series for UP, and one PMOS finger of 12 um for DN. The figures below come from `signoff sim signoff/azlf.toml pump` and `pump_offset` at isel = 2 on the schematic of lf_pump.

## What failed

1. The first cut built both sources as two fingers in series. Up against down read -1.46% at typical and 0.40 V. A DC deck of lone fingers at one gate voltage showed the cause: two PMOS fingers of 6 um in series carry 1.0% more than half a finger in the kit's model (1.1% at the slow corner), while one PMOS finger of 12 um carries 0.16% more. For NMOS it is the other way round: two fingers of 10 um in series are within 0.1% of half a finger, and one finger of 20 um reads 12% above it.
2. With one 12 um PMOS finger, the DN current still depended on the level of the node between the sources and the switches, because the PMOS sources run with about 0.26 V of Vds. A cascode of 0.15 by 0.53 um placed that node where the reference's sits at typical (within 2 mV), and mismatch read -0.8 to +0.8% over the corners. But its longer channel gave charge back to out at every pulse: pump_offset read -0.13 to -0.51 ns, against 0.2 ns, with 85 C on the fast corner and 0.35 V the worst. A DN-only run put 0.11 to 0.26 fC more than I t into out per 2 ns pulse, and the UP side about nothing.

## Fix

The PMOS cascode is 0.15 by 0.3 um, the unit's length at the narrowest width. It leaves the source about 40 mV more Vds than the reference at every corner, about 1.1% more current, so the 12 um finger is 1% narrower (3.99 um). The UP switches took the unit leg's width of 0.5 um, whose edge charge offsets that of the DN side as it does in the unit leg. At isel = 2 the pump then reads:

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Up against down, 0.35 to 0.45 V | +0.27 to +0.37% | -0.28 to -0.18% | -0.05 to +0.21% |
| pump_offset, 0.35 to 0.45 V | -0.014 to +0.026 ns | -0.074 to -0.070 ns | -0.113 to +0.052 ns |
| pump_mismatch_3sigma, 0.35 and 0.45 V | | -2.21 to +2.03% | |

The CI run of commit 24f01a3 reads -0.28 to +0.37% of nominal mismatch, -2.65 to +2.68% at 3 sigma and -0.113 to +0.052 ns of pump_offset at isel = 2 over the three corners.

## R_z of four quarters

R_z is four rppd segments of 2500 squares (650 kOhm each), and codes 0 and 1 close a switch from the second or the first tap to t'. The testbench decks that preset the middle of R_z by .ic now preset only its ends, because the increment testbench, which runs with KLU, stopped with "doAnalyses: out of memory" on an .ic at the node between the third and fourth quarter. The chain takes its level from its ends at the operating point.

## Increment at 1 uA

The increment testbench reads the rise 12 R_z C_p after the last pulse, 62 us at 2.6 MOhm, and its copy of lf_filter for C_F ran to the same time. At 85 C on the fast corner increment_up_isel2 and increment_down_isel2 read 5.5% and 6.1% (limit 5%), with C_F at 30.09 pF against 29.52 pF in the isel = 0 run of the same corner. The copy's junction leakage moves when its t steps, and over 140 us the tail fit took that move for a settling tail. The copy now closes S_b as well, so C_I charges with a 4 us time constant, and C_F is read 40 us after the step at every isel, with the mean of the leakage before the step and at the read taken off. C_F then reads 29.45 pF at the fast corner and 32.59 pF at typical for every isel, and the third range reads 3.2% up and 3.8% down at the fast corner.
