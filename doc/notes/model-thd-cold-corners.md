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

## What stays

The bench is attempt 1's. `model_thd` (5.26 dB at sf_cold) and `model_thd_level` (3.48 dB at slow_cold) stand in `signoff/pending` as unmet, with those figures. The model meets both rows at typical, fast_hot and fs_hot.
