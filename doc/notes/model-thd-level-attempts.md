# Model THD at -6 dBFS: the sampling instant from the sine

## What we saw

The model bench compares the model's THD with the transistor channel's at full scale and 4.92 MHz (`model_thd`) and at -6 dBFS and 2.97 MHz, 19 cycles in 64 held samples (`model_thd_level`), both within 3 dB. With the sampling instant fitted from ramps through the hold edge, fast_hot read -97.73 dBc at -6 dBFS against the transistors' -100.90 dBc, 3.17 dB apart, and missed. fs_hot met both rows, at 1.90 and 1.86 dB.

The instant was the term that overshot. At fast_hot, with its terms set to zero, the model read -83.04 dBc at full scale against -83.02 dBc and -98.85 dBc at -6 dBFS. At fs_hot the instant is needed (-78.86 against -77.14 dBc without it), but its third harmonic was about 1.6 times too large in amplitude. Each ramp started from a step 12 ns before the edge, and the held value remembers that step. In the THD bench the input moves through the whole track phase, and the hold node comes from the last sample, nearly half a cycle away.

Both attempts change how the held-level block run measures the instant and how the bench fits it. Every number comes from the blocks' own runs at the corner. Each run is `signoff sim --out build/modelfix/NAME signoff/hortrack.toml model --corner CORNER --samples 0`. The transistor figures don't depend on the attempt and are the same in every run.

| Corner | THD, transistors | THD at -6 dBFS, transistors |
|---|---|---|
| typical | -72.92 dBc | -83.87 dBc |
| slow_cold | -97.04 dBc | -115.74 dBc |
| fast_hot | -83.02 dBc | -100.90 dBc |
| fs_hot | -77.14 dBc | -92.91 dBc |
| sf_cold | -97.34 dBc | -107.17 dBc |

## Attempt 1: segments of the sine, an instant a half

The ramps were replaced by six segments of the full-scale sine at 4.921875 MHz. Each segment runs the sine through a lead period and two sampled periods, whose edges are 177.19 degrees apart as in the THD bench, and the first samples' phases run from 15 to 165 degrees. A window and a phase, changed only while the window is shut, add the sine to the still levels. The still staircase now runs alone, down and then up, before the segments. The gate is read 3, 2 and 1 ns before the edge and extrapolated on the parabola through the three reads, because a straight line through two reads misses the sine's edge value by up to 190 uV near its peaks. The still levels' drift is fitted against the level and taken off each sample's slope. The held run has 54 periods, the warm-up included, against 52 with the ramps.

On the sine, the held value lies up to 1 mV off the still transfer, nearly in proportion to the level (about 0.4 percent of it) and alike for both slopes. We read this as the held value's memory of the last sample, which on this tone lies on the other side of mid-scale. It is nearly linear, so it changes the gain and adds little distortion. The part odd in the slope gives the instant. Its second-order term at fast_hot was -1.17e-10 and -1.24e-10 s/V2 in the p and n halves (the ramps gave -1.41e-10 and -1.36e-10), but its linear term was 9.0e-11 s/V in the p half and 3.3e-11 s/V in the n half, where the ramps gave 8.4e-11 s/V in both. The difference reads as an HD2 in the differential output (-81.28 dBc at fast_hot against the transistors' -106.09 dBc).

| Run | Corner | `model_thd` | `model_thd_level` |
|---|---|---|---|
| a1_fast_hot | fast_hot | 4.35 dB (-78.67 dBc), missed | 10.08 dB (-90.82 dBc), missed |
| a1_fs_hot | fs_hot | 2.09 dB (-75.05 dBc) | 3.50 dB (-89.41 dBc), missed |

## Attempt 2: the same segments, one instant for both halves

The run is that of attempt 1. The instant is now fitted to both halves' samples together, each sample taken back through its own half's held transfer, and both halves get the same three terms. The second-order term is -1.22e-10 s/V2 at fast_hot and -3.88e-10 s/V2 at fs_hot, about 12 percent smaller than from the ramps. The model's HD2 at full scale is back within 1 dB of the transistors' at both corners (-105.57 against -106.09 dBc at fast_hot).

| Run | Corner | `model_thd` | `model_thd_level` |
|---|---|---|---|
| a2_fast_hot | fast_hot | 0.93 dB (-82.09 dBc) | 2.68 dB (-98.22 dBc) |
| a2_fs_hot | fs_hot | 1.29 dB (-75.85 dBc) | 1.11 dB (-91.80 dBc) |
| a2_slow_cold | slow_cold | 2.14 dB (-99.18 dBc) | 2.22 dB (-117.97 dBc) |
| a2_sf_cold | sf_cold | 2.45 dB (-94.89 dBc) | 2.01 dB (-105.16 dBc) |
| a2_typical | typical | 0.07 dB (-72.99 dBc) | 0.25 dB (-84.13 dBc) |

Part of the gain at -6 dBFS comes from the still levels. Without ramps between them, the still transfer alone reads -99.14 dBc at -6 dBFS at fast_hot (-98.85 dBc before). At slow_cold, where the channel's THD is a cancellation between blocks, the same change moves the full-scale figure by 1.4 dB (-100.66 against -99.30 dBc with the instant's terms set to zero), so `model_thd` there goes from 0.52 to 2.14 dB.

A fit that also carried terms even in the slope for each half (a constant and the level to the third power, for the memory) was tried on the logs of the same runs, without new runs. It read 2.77 dB at fast_hot at -6 dBFS and 2.99 and 3.83 dB at slow_cold, so it was not taken further.

## What we keep

Attempt 2 is in the bench. It meets both rows at every corner, and its worst figure is 2.68 dB, at fast_hot at -6 dBFS. Against the ramps it gains most at fast_hot and fs_hot and gives up margin at slow_cold:

| Corner | `model_thd`, ramps | `model_thd`, attempt 2 | `model_thd_level`, ramps | `model_thd_level`, attempt 2 |
|---|---|---|---|---|
| typical | 0.09 dB | 0.07 dB | 0.07 dB | 0.25 dB |
| slow_cold | 0.52 dB | 2.14 dB | 2.17 dB | 2.22 dB |
| fast_hot | 1.24 dB | 0.93 dB | 3.17 dB | 2.68 dB |
| fs_hot | 1.90 dB | 1.29 dB | 1.86 dB | 1.11 dB |
| sf_cold | 2.62 dB | 2.45 dB | 1.59 dB | 2.01 dB |

The instant still comes from the full-scale tone alone. The memory of the last sample depends on the input frequency and stays out of the model.

The bench's CPU time is unchanged. Run one after the other on the same machine, the held-level deck at fast_hot took 167.7 s with the sine and 168.6 s with the ramps. The bench runs above took 12 to 14 minutes of CPU a corner, because the machine was loaded: the transistor THD deck at full scale, which is the same in every run, took 346 s in them against 264 s (fast_hot) and 225 s (fs_hot) in the runs with the ramps.
