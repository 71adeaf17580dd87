# Model THD at -6 dBFS against a numerical floor

## What failed

With the trim bits merged and the gain trim's new tails and units (commits 6b1b339 and 1c5eb78), the model bench read `thd_level_error_db` = 6.17 dB at slow_cold, over the row's 3 dB. The model gave -122.36 dBc at -6 dBFS and 2.97 MHz, and the transistors -116.19 dBc. On the circuits of commit 88ddd29 the same bench had read -117.97 against -115.74 dBc (2.22 dB). Both are model bench runs at slow_cold, schematic netlists with the sampler core extracted.

## Cause

The transistor figure was not distortion. At the sign-off's reltol of 1e-4 the held samples' spectrum has a floor near -128 dBc a bin (median of the bins that are neither the tone nor a harmonic), and its harmonics 3 to 10 all sat between -120 and -142 dBc. THD sums nine harmonic bins, so the floor alone reads about -118 dBc, which is what the transistors printed. The model's own terms moved by 4 dB with the circuit change at this depth, and the comparison moved with them.

The same transistor deck at slow_cold, run by hand in ngspice with the run folder's .spiceinit:

| reltol | THD | HD2 | HD3 | Floor, median bin | Analysis time |
|---|---|---|---|---|---|
| 1e-4 (the sign-off's) | -115.3 dBc | -150.3 dBc | -125.3 dBc | -127.9 dBc | 95 s |
| 1e-5 | -120.6 dBc | -134.6 dBc | -121.1 dBc | -144.6 dBc | 116 s |
| 1e-6 | -119.9 dBc | -131.0 dBc | -120.4 dBc | -160.9 dBc | 201 s |

(THD here sums harmonics 2 to 10 of the written spectrum.) From 1e-5 on, HD3 carries the THD and the figure moves by under 1 dB.

## Fix

The model bench's -6 dBFS transistor run takes reltol 1e-5 (`blocks::start_thd`), and the full-scale run keeps the sign-off's 1e-4, since its harmonics sit some 20 dB over that floor. The level run costs about 20% more and still ends before the full-scale run, so the bench's wall time does not grow. With it the model bench at the five corners (run M3, `signoff sim signoff/hortrack.toml model model_trim --samples 0` on commit 5659b9f's benches) read `thd_level_error_db` of 0.06 (typical), 1.65 (slow_cold), 0.97 (fast_hot), 1.78 (fs_hot) and 0.37 dB (sf_cold). At fast_hot the transistors' -6 dBFS figure moved from -100.78 to -98.85 dBc with the tighter reltol, so that corner's earlier 2.68 to 2.91 dB error had been partly the floor as well.
