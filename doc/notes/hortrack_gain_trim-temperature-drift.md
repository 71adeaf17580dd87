# Gain trim correction drift over temperature

## What failed

The correction at the code ends, half the held-gain difference between codes 63 and 0 over the mid-scale gain, is 2.454% at 27 C and moves to 2.654% at -40 C and 2.309% at 85 C (tt, 3.3 V, codes stepped in one transient, DC inputs of +/-0.3 V). That is +8.2% and -5.9% of its value, against the plan's 3%. For a part trimmed 1.5% at 27 C it leaves about 0.12% of gain error at -40 C from the gain trim alone, beside the 0.1% of the stretch row gain_drift.

## Cause

The correction is the pair's transconductance over the output follower's gm. The transconductance follows the degeneration, which is mostly res_high_po, and the follower's gm follows the constant-gm bias less the pfet's own drift. From an operating point of the channel (tt, 3.3 V, 0.9 V inputs, run by hand in ngspice):

| Temperature | RD | Pair gm | Output follower gm |
|---|---|---|---|
| -40 C | 28.15 kOhm | 369 uS | 1.923 mS |
| 27 C | 28.96 kOhm | 397 uS | 2.054 mS |
| 85 C | 29.93 kOhm | 408 uS | 2.125 mS |

The resistor falls 2.8% at -40 C while the follower's gm falls 6.4%, so their product falls about 9%. The pair's own gm tracks the follower's to within 1%, but it is only about 13% of the degeneration (2/(gm+gmb) is about 4.2 kOhm). Bringing the drift under 3% this way needs about 63% of the degeneration from the pair's gm. The pair would then have a loop gain of about 0.6, and its HD3 at full scale would be far above -50 dBc.

## Fix

Not fixed in this cut. The degeneration needs a temperature coefficient near -0.1%/K, the opposite of res_high_po's, so that it follows 1/gm of the follower. Possible routes are a MOS degeneration biased from a current that falls with temperature, or a follower whose gm follows 1/R of the bias resistor, which the offset trim's V_SG/R mixture in the bias cell would also welcome.

## Runs

The operating points were run by hand in ngspice on the circuits of the gain trim's first release (commit 5aa187a), with the leaf cells on their schematics. The note does not record which sampler netlist those hand runs used. The drift row itself (`gain_drift`) comes from the trim bench under signoff, with the sampler core extracted.
