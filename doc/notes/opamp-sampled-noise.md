# Op-amp: sampled noise with a larger C_c alone

S_az samples the noise on n at each wake, with the op-amp in unity feedback through S_az and C_az. The model bench integrates that noise from 1 Hz to 10 GHz (model deck noise.sp) and multiplies it by 3 and by the shares of the two auto-zeros, about 4.5 at every corner. The budget is 0.3 mV at 3 sigma, so the noise on n must stay under 67 uV.

## What failed

A first sizing raised C_c to 9 pF and the pair to 10 uA a side at twice its old gate area (L = 0.5 um), with C_az unchanged at 8 pF. On the schematic core at the fast corner the noise on n read 84 uV, 0.38 mV at 3 sigma, and the input noise 27.6 nV/rtHz.

## Cause

A breakdown of the integrated noise by device (.noise with a summary point, fast corner) gave these shares:

| Source | Noise on n |
|---|---|
| pair, flicker | 40 uV |
| pair, thermal and induced gate noise | 37 uV |
| xm7 | 32 uV |
| xmref and lf_bias through iop | 31 uV |
| R_z | 23 uV |
| xmbp | 21 uV |
| xm6 | 20 uV |
| mirror xm3, xm4 | 21 uV |

Two of the rows do not scale with C_c. The flicker noise of the pair, integrated from 1 Hz, falls only with its gate area. The output noise of the second stage reaches n between 2 and 10 MHz, where the Miller loop holds out near 1 / gm6 and C_az through S_az takes over above, so it scales as kT / C_az times gm7 / gm6. The noise of iop reached the output through the 12 to 1 copy of xm7.

## Fix

The pair went to three times its old gate area and C_az to 24 pF, which the drift needs with it (see Op-amp: gate current of the larger pair). A 200 kOhm rppd filters iop into the gates of the tail and xm7. R_z went to 2 / gm6, which moves the zero near the unity-gain frequency and lowers the peaking of the auto-zero loop. The second stage went to 32 uA for the slew rate. With C_c at 7.8 pF the schematic core reads 61 uV at the fast corner (0.27 mV at 3 sigma), and the extracted core reads 0.226, 0.185 and 0.272 mV at typical, slow and fast (model bench).
