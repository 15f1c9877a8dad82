# Op-amp: input noise

The stretch row input_noise asks for 25 nV/rtHz at 1 MHz, read by the noise testbench in TRACK as an estimate from .noise. The noise that S_az samples at each wake, which the model estimates from the integrated noise on n in HOLD, has its own budget of 0.3 mV at 3 sigma. Both are now met at every corner with the redrawn core.

## What failed

With the pair at 2.97 by 1 um, 4 uA a side and C_c of 2.5 pF, the noise testbench gave 41.5 nV/rtHz at typical and 35.6 to 46.6 over the corners, and the model's sampled noise was 0.44 to 0.60 mV at 3 sigma.

## Cause

At 1 MHz the pair was the largest share (about 22 nV/rtHz for each half, thermal, flicker and induced gate noise), followed by the NMOS mirror (about 13 nV/rtHz for each half) and by the noise of xmref and lf_bias, which the tail and xm7 copy from iop at 4 and 12 times. The pair's gm was fixed near 55 uS by C_c of 2.5 pF and a unity-gain frequency of 3.5 MHz.

The noise on n in HOLD is integrated from 1 Hz, so flicker noise of the pair and the mirror made up a third of it. Most of the rest came from the crossover region of the auto-zero loop, 1 to 10 MHz, where the pair's thermal noise and the output noise of the second stage (xm7, R_z, xm6) peak.

## Fix

C_c moved outside the filter's MIM budget, and the pair's gm went up with its current. The table gives the devices that changed.

| Device | Before | Now | Reason |
|---|---|---|---|
| xm1, xm2 | 2 x 2.97 / 1 um, 4 uA | 8 x 4.46 / 0.5 um, 12 uA, gm/ID 21 | gm for the noise at 1 MHz, three times the gate area against flicker noise |
| xmtail | 8 uA | 24 uA | pair current |
| xm3, xm4 | 1.8 / 2 um, gm/ID 10 | 4.55 / 3 um, gm/ID 7 | the mirror's gm a third of the pair's, larger area against flicker noise |
| xm6, xm6c, xm7 | 24 uA | 32 uA | slew rate into the larger C_c |
| xcc | 2.5 pF | 7.8 pF | kT/C_c of the sampled noise, as large as the slew rate allows |
| xrz | 6.7 kOhm | 6.25 kOhm, 2 / gm6 | zero near the unity-gain frequency, which lowers the peaking in HOLD |
| xrf | none | 200 kOhm rppd | filters iop into the gates of the tail and xm7 |
| xcaz | 8 pF | 24 pF | drift of the larger pair, and the output noise of the second stage |

The gate of xmref stays on iop, and the tail and xm7 take their gates from ib behind xrf. With the gate capacitance of the two mirrors the filter has its pole at 170 kHz (typical, extracted core). In a trial at the fast corner it removed about 13 nV/rtHz of mirrored reference noise at 1 MHz. Op-amp: gate current of the larger pair, Op-amp: slew rate into a larger C_c and Op-amp: systematic offset and the model's op-amp sweep give the limits that set the pair's area, C_c and the mirror.

The op-amp draws 60 uA, 24 uA more than before, and the IP 116.9 uA at typical (current testbench, isel = 0). The figures below come from `signoff sim signoff/azlf.toml` on the extracted core, the noise testbench in TRACK at 0.6 V and the model bench (noise_3sigma at each held level).

| Corner | Input noise at 1 MHz | Sampled noise, 3 sigma | Before |
|---|---|---|---|
| typ_1p20V_25C | 18.2 nV/rtHz | 0.226 mV | 41.5 nV/rtHz, 0.52 mV |
| slow_1p08V_m40C | 16.0 nV/rtHz | 0.185 mV | 35.6 nV/rtHz, 0.44 mV |
| fast_1p32V_85C | 20.9 nV/rtHz | 0.272 mV | 46.6 nV/rtHz, 0.60 mV |

At the fast corner the pair still gives about two thirds of the sampled noise, half of it flicker noise. A further cut needs more gate area, which the drift allows only with a larger C_az.
