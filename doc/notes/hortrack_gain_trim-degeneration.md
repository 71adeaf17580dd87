# Gain trim range from the degeneration resistor

## What failed

The first degeneration, res_high_po W=1 L=12, gave a held-gain range of -5.5% to +5.5% around mid-scale at typical (track-mode DC gain 0.8917 at code 0 and 0.9969 at code 63), about twice the plan's +/-2.5%, and a step of 0.176% a code.

## Cause

The resistor was sized for about 2 kOhm a square. In the kit's models res_high_po at W=1 um reads 4.28 kOhm for 12 um, about 357 Ohm a square, so the degeneration was 4.3 kOhm instead of about 25 kOhm and the pair's own 2/gm (about 12 kOhm) set most of the transconductance.

## Fix

The resistor is W=1 L=88, 29.0 kOhm at 27 C in the kit's model, so most of the degeneration is the resistor and the pair's HD3 falls with the larger loop gain. With the present pair the range at typical is +/-2.45% of the held gain and the step 0.078% a code (held gain, codes stepped in one transient at typical).

## Runs

The held-gain figures are from the gain bench under `signoff sim` at typical, on the circuits of the gain trim's first release (commit 5aa187a), with the leaf cells on their schematics and the sampler core extracted. The resistor values are the kit's tt model at 27 C: 28.96 kOhm for W=1 L=88 and 4.28 kOhm for L=12 (an operating point of the two resistors alone), so about 325 Ohm a square and 380 Ohm of ends.
