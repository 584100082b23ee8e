# Model: cold-start seeds did not vary div32's phase

## Seen

A sweep of 150 seeds of the pull-in from +15 MHz (model, nominal sets) gave the same worst lock time to 10 ns for every seed count, and the seeds of `--nominal tt` all entered ACQUIRE with div32 at nearly the same phase against ref_fll.

## Cause

The seed only set the QVCO's starting phase within one VCO cycle. The QVCO started at a fixed time, and the divider counts from its first cycle, so div32's phase at ACQUIRE was fixed by the frequencies of the search to within a VCO cycle. The cold start's worst over eight seeds was the worst over one div32 phase.

## Fix

The QVCO now starts a random part of one reference period after its settling time, from the seeded generator. The seeds then cover div32's phase at ACQUIRE, which is what the helper's pull-in length depends on.
