# Model THD at the cold corners after the diode filters went

## What failed

With the diode-node filters taken out of the steering cell (design note on the replica current's delay), the model bench missed `model_thd` at sf_cold and slow_cold and `model_thd_level` at slow_cold. Run M4 is `signoff sim signoff/hortrack.toml model --corner CORNER --samples 0` at each corner on commit 018fd24, four cells extracted:

| Corner | Transistors, full scale | Model | `model_thd` | Transistors, -6 dBFS | Model | `model_thd_level` |
|---|---|---|---|---|---|---|
| typical | -73.02 dBc | -73.09 dBc | 0.07 dB | -84.02 dBc | -83.98 dBc | 0.04 dB |
| slow_cold | -105.61 dBc | -100.75 dBc | 4.86 dB, missed | -119.23 dBc | -115.74 dBc | 3.48 dB, missed |
| fast_hot | -82.94 dBc | -81.99 dBc | 0.96 dB | -98.80 dBc | -97.17 dBc | 1.63 dB |
| fs_hot | -76.51 dBc | -75.37 dBc | 1.14 dB | -93.11 dBc | -91.47 dBc | 1.64 dB |
| sf_cold | -88.98 dBc | -94.24 dBc | 5.26 dB, missed | -107.16 dBc | -108.49 dBc | 1.34 dB |

In R9, with the 3 pF filters, the worst errors were 1.42 dB (`model_thd`) and 1.42 dB (`model_thd_level`), both at fs_hot.

## Cause

Without the filters the channel's cold-corner THD is a deeper cancellation between the input followers, the sampler and the output followers: -105.6 dBc at slow_cold, where the third harmonic at the output is about 1.5 uV. The model takes the sampler's held transfer from a still staircase and its sampling instant from twelve samples of the full-scale tone a half. Taken back through the still transfer, those samples lie 31 to 33 uV rms from the best fits of M4's logs at the cold corners, once a constant and a term in the level join the instant. Fits of the same samples that leave that residual and differ only in which small terms they carry put the model's full-scale THD at slow_cold anywhere from -97.8 to -106.5 dBc. The block run does not decide the cold-corner harmonics to within 3 dB.

At slow_cold the model's HD2 at -6 dBFS (-116.8 dBc, against the transistors' -143.2 dBc) comes from the two halves' even terms, fitted apart, which differ by under a microvolt at full swing.

## Attempt 1: the bench as it stands

Run M4, in the table above.

## Attempt 2: a smaller filter

Two MIM units of W=L=15.7 um (about 0.5 pF) on the diode nodes, added to the extracted steering subcircuit in M4's netlists, with `bench/model.tcl` run by hand in the same environment as signoff's. The settle bench on the R9 extraction with this filter had read 0.046 mV (slow_cold) and 0.059 mV (sf_cold) for the step in track (design note on the replica current's delay).

| Corner | `model_thd` | `model_thd_level` |
|---|---|---|
| slow_cold | 10.67 dB (-97.18 against -107.85 dBc), missed | 5.22 dB (-113.53 against -118.75 dBc), missed |
| sf_cold | 4.14 dB (-92.99 against -88.85 dBc), missed | 0.76 dB |

## Attempt 3: a second tone and the input's curvature

A working copy of the held-level block run added six segments of the -6 dBFS tone at 2.97 MHz (samples 107 degrees apart) to the six of the full-scale tone, and read the gate's second derivative at the edge from the same three reads. The fit shared the held transfer's even terms between the halves, and carried a term in the gate's curvature beside the instant, which the second tone asks for: with both tones a term in the step from the last sample leaves 49 to 135 uV rms, and the curvature term 28 to 52 uV. The model, in a working copy with that term, gave the following (fits of the new held runs' logs, the other blocks' terms and the transistor figures from M4):

| Corner | `model_thd` | `model_thd_level` |
|---|---|---|
| typical | 0.00 dB | 0.03 dB |
| slow_cold | 16.97 dB (-88.64 dBc), missed | 14.14 dB (-105.09 dBc), missed |
| fast_hot | 1.50 dB | 1.54 dB |
| fs_hot | 1.40 dB | 1.67 dB |
| sf_cold | 1.19 dB | 3.68 dB, missed |

The two tones ask for sampling instants whose level terms differ (at slow_cold the linear term is -4.6e-11 s/V from the full-scale tone and +6.2e-11 s/V from the -6 dBFS tone), which the instant's form can't carry. Neither copy was kept.

## A fit that was not kept

On M4's logs, one tone, a fit with the halves' even terms shared and the held value remembering the step D from the last sample (a term in D and one in D to the fifth) read every row within 1.59 dB at all five corners. Its linear term is 0.26% of the step at slow_cold, so a full-scale step would leave about 1 mV a half in the model, where the settle bench reads 0.012 mV on the transistors at slow_cold. On the tone that term stands in for the input's curvature, which the second tone tells apart. It was not put into the model, because it would make the model wrong on every input step.

## Attempt 4: the model's own gate, and the lag along the curvature

A copy of each transistor THD deck of M4 read, at every held sample, the pins at the edge, each gate 3, 2 and 1 ns before it, and each hold node and output 25 ns after it (run D2: `ngspice` on those decks with the reads added, at 0.5 and 0.1 ns maximum step at the cold corners, and at 0.1 ns at -6 dBFS and at the other three corners). Each of the model's blocks, driven by the circuit's own node before it, then showed its share of the error. At slow_cold, 0.1 ns, full scale, the channel's HD3 at the output is 1.62 uV. The model's gate from the source carries a 3.27 uV HD3 error against the circuit's gate at the edge, in quadrature: the input followers' delay moves with the level, and their still terms and single pole can't carry that. The held terms, driven by the circuit's gate, carry 4.22 uV; the output terms 0.48 uV. At sf_cold, against 12.81 uV at the output, the three errors are 2.28, 6.90 and 0.84 uV.

Of nine forms of the kept gate, each fitted to D2's own samples in the circuit's gate, none met both rows at slow_cold. Referred to the model's gate instead, the form below fitted on the full-scale tone reads within 2.54 dB at full scale and 1.22 dB at -6 dBFS at all five corners, against D2's transistor figures:

    kept = gate + slope (delay0 + delay1 d + delay2 d^2) + slope2 slope^2
                + curvature (curve0 + curve1 d + curve2 d^2)

The curvature terms are the hold node's lag to second order in time, and the slope's square the followers' shift with the square of the current that charges the hold and gate capacitance. Every term is zero on a still input, so the offsets and the procedures don't see them. With a constant and terms in d, d^2 and d^3 in place of the curvature and the slope's square, the same fit met both rows at slow_cold but missed at -6 dBFS at sf_cold by 4.3 dB.

The held block run now fits these seven terms to its twelve sine samples, each half's gate, slope and curvature taken from the model's own input terms and pole on the run's source, stepped at the model's step. The sine samples no longer use the gate reads. Run M5 is `bench/model.tcl` by hand at each corner, in the environment that signoff gives it, on M4's netlists:

| Corner | Transistors, full scale | Model | `model_thd` | Transistors, -6 dBFS | Model | `model_thd_level` |
|---|---|---|---|---|---|---|
| typical | -73.02 dBc | -73.03 dBc | 0.01 dB | -84.02 dBc | -83.96 dBc | 0.06 dB |
| slow_cold | -105.61 dBc | -108.33 dBc | 2.72 dB | -119.23 dBc | -116.72 dBc | 2.51 dB |
| fast_hot | -82.94 dBc | -82.97 dBc | 0.02 dB | -98.80 dBc | -97.74 dBc | 1.06 dB |
| fs_hot | -76.51 dBc | -76.45 dBc | 0.05 dB | -93.11 dBc | -92.19 dBc | 0.92 dB |
| sf_cold | -88.98 dBc | -89.41 dBc | 0.43 dB | -107.16 dBc | -105.66 dBc | 1.50 dB |

The offsets stay within 0.059 mV of the transistors'.

## What stays

Both rows are met at every corner, with little margin at slow_cold; R11, the clean-clone `.ci/run` of commit 4c80963, read the same figures as M5. There the model's HD3 at full scale is 2 dB under the transistors' (-110.1 against -108.1 dBc), and at -6 dBFS its HD2 (-117.0 dBc, from the halves' even terms, fitted apart) sets its THD, where the transistors' HD2 is -143.2 dBc. D2 also shows that the bench's transistor THD at slow_cold moves with the maximum time step: -105.05 dBc at full scale and -117.37 dBc at -6 dBFS at 0.1 ns, against -105.61 and -119.23 dBc at the bench's 0.5 ns. The seven terms fitted to M4's held run and applied to D2's samples in a script (not the Icarus model, whose figures at 0.5 ns it matches within 0.01 dB) read 3.29 dB at full scale and 0.66 dB at -6 dBFS against the 0.1 ns figures: the full-scale row would miss at slow_cold against the finer transistor run. The bench keeps 0.5 ns, so the rows are met against the transistor figures that the bench makes, and this margin is not shown at a finer step.
