# Benches: the seed of the noise runs

The wake testbench with a seeded source at the op-amp input (`make wake-noise`) is a command bench, and the seed of its source is a parameter of the run.

## What failed

A first command bench took the seed as `--at seed=3,4`. The header of each run carried `.param seed=3.0`, but the command saw `SIGNOFF_SEED` empty, so every run would have drawn the same source.

## Cause

signoff passes each parameter to a command as `SIGNOFF_<NAME>`, and it also sets `SIGNOFF_SEED` itself to the seed of the mismatch sample. With `--samples 0` that seed is empty, and it replaces the parameter of the same name. Note also that every header sets `.option seed=1`, so a trrandom source would repeat one sequence in every run unless the deck reseeds it.

## Fix

The parameter is called noise_seed, and wake_noise/bench.py fails when `SIGNOFF_NOISE_SEED` is missing or is not a whole number from 1 up. The source is a PWL that numpy draws from that seed, so it does not depend on ngspice's generator.
