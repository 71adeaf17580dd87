# THD maximum step and noise points per decade

The THD deck and the noise bench were the two benches that cost CI the most: 33% and 12% of its simulation time. We checked whether each could use a coarser time or frequency grid without moving its figures. The THD deck keeps its 0.5 ns maximum step, because every larger step moves a THD figure by more than 0.1 dB at some corner. The noise bench drops its 47 probe ac sweeps from 20 to 5 points a decade. Most of its cost turned out to be in the post script (meas/noise.tcl) and not in ngspice, and that script now takes under a second.

Every run below used the schematic netlists of the blocks with the sampler core extracted from its drawn layout (capacitance only), as signoff simulates them, at the corners of the sign-off configuration. Each comparison ran its baseline and its candidates on one frozen copy of the netlists, the top cell and the benches. They ran through a scratch configuration that copies the sign-off configuration's library, extracted cell, spice options and corners. The candidate decks differ from the project's decks only in their include paths and in the step or the number of points. Two copies were used:

| Netlist | Commit | What it holds |
|---|---|---|
| A | 6b1b339 | trim and gain DACs as one device a bit with `mult` |
| B | b11ed22 | A, plus the gain trim's tails on a gate of their own (commit 1c5eb78) |

## THD deck maximum step

The full-scale runs are the thd bench itself (0.2 V a side, bin 63 of 128 held samples) at gain code 32. The -6 dBFS run is the one that the model bench's `blocks::thd_deck` makes from the same deck: 0.100237 V a side (0.2 V at -6 dB), 2.96875 MHz in bin 19 of 64 held samples, and a transient to 7.3751 us. At fast_hot on netlist A, a command bench that runs a copy of `blocks::thd_deck` under signoff gave the same -100.78, -117.56 and -101.13 dBc as our copy of that deck.

CPU is ngspice's transient analysis time from `rusage all`. Other jobs were running on the machine at the same time, so CPU time for the same number of timepoints varied by up to 35%. The same deck at sf_cold took 115.7 s in one run and 109.1 s in another, with identical figures. Timepoints are the firmer measure of cost.

Netlist A, all five corners at 0.5, 1, 2 and 4 ns, then finer and intermediate steps where the figure moved:

| Corner | Run | Step (ns) | THD (dBc) | HD2 (dBc) | HD3 (dBc) | THD against 0.5 ns (dB) | CPU (s) | Timepoints |
|---|---|---|---|---|---|---|---|---|
| typical | full scale, gain 32 | 0.25 | -72.876 | -107.50 | -72.883 | +0.041 | 154.1 | 82,237 |
| typical | full scale, gain 32 | 0.5 | -72.918 | -108.35 | -72.924 | | 117.6 | 57,872 |
| typical | full scale, gain 32 | 1 | -72.915 | -107.61 | -72.921 | +0.003 | 97.1 | 45,811 |
| typical | full scale, gain 32 | 2 | -72.910 | -107.81 | -72.915 | +0.008 | 87.7 | 40,209 |
| typical | full scale, gain 32 | 4 | -72.998 | -106.41 | -73.005 | -0.080 | 74.6 | 37,309 |
| slow_cold | full scale, gain 32 | 0.25 | -96.900 | -122.97 | -97.141 | +0.027 | 207.5 | 82,213 |
| slow_cold | full scale, gain 32 | 0.4 | -96.402 | -118.31 | -96.619 | +0.524 | 186.8 | 63,968 |
| slow_cold | full scale, gain 32 | 0.5 | -96.927 | -121.16 | -97.137 | | 118.7 | 58,633 |
| slow_cold | full scale, gain 32 | 0.75 | -96.641 | -118.48 | -96.772 | +0.286 | 115.2 | 51,033 |
| slow_cold | full scale, gain 32 | 1 | -96.536 | -123.07 | -96.697 | +0.391 | 96.0 | 47,248 |
| slow_cold | full scale, gain 32 | 2 | -96.076 | -116.31 | -96.425 | +0.851 | 87.3 | 41,847 |
| slow_cold | full scale, gain 32 | 4 | -96.378 | -107.74 | -99.322 | +0.548 | 91.7 | 39,161 |
| fast_hot | full scale, gain 32 | 0.5 | -83.017 | -106.29 | -83.095 | | 116.2 | 55,834 |
| fast_hot | full scale, gain 32 | 1 | -83.062 | -106.46 | -83.135 | -0.045 | 88.3 | 43,485 |
| fast_hot | full scale, gain 32 | 2 | -82.910 | -106.49 | -82.973 | +0.107 | 80.5 | 37,538 |
| fast_hot | full scale, gain 32 | 4 | -82.997 | -106.30 | -83.062 | +0.020 | 81.0 | 34,876 |
| fs_hot | full scale, gain 32 | 0.5 | -77.127 | -103.26 | -77.162 | | 116.9 | 56,076 |
| fs_hot | full scale, gain 32 | 1 | -77.132 | -103.16 | -77.166 | -0.005 | 83.8 | 43,668 |
| fs_hot | full scale, gain 32 | 2 | -77.159 | -103.03 | -77.195 | -0.032 | 82.1 | 37,798 |
| fs_hot | full scale, gain 32 | 4 | -77.135 | -102.40 | -77.173 | -0.007 | 73.9 | 34,900 |
| sf_cold | full scale, gain 32 | 0.25 | -97.074 | -131.49 | -97.109 | +0.416 | 216.9 | 82,320 |
| sf_cold | full scale, gain 32 | 0.4 | -97.784 | -123.92 | -97.852 | -0.295 | 139.5 | 63,443 |
| sf_cold | full scale, gain 32 | 0.5 | -97.490 | -118.45 | -97.590 | | 115.7 and 109.1 | 58,104 |
| sf_cold | full scale, gain 32 | 0.75 | -97.156 | -122.32 | -97.245 | +0.333 | 119.6 | 50,563 |
| sf_cold | full scale, gain 32 | 1 | -96.996 | -120.51 | -97.067 | +0.494 | 94.1 | 47,074 |
| sf_cold | full scale, gain 32 | 2 | -97.488 | -125.39 | -97.687 | +0.001 | 95.9 | 41,846 |
| sf_cold | full scale, gain 32 | 4 | -95.182 | -121.78 | -95.935 | +2.308 | 77.1 | 39,314 |
| fast_hot | -6 dBFS, 64 samples | 0.25 | -100.761 | -115.52 | -101.213 | +0.016 | 86.7 | 43,466 |
| fast_hot | -6 dBFS, 64 samples | 0.5 | -100.778 | -117.56 | -101.129 | | 59.9 | 29,863 |
| fast_hot | -6 dBFS, 64 samples | 0.75 | -101.024 | -118.97 | -101.434 | -0.246 | 55.8 | 25,459 |
| fast_hot | -6 dBFS, 64 samples | 1 | -101.384 | -120.00 | -101.797 | -0.606 | 47.9 | 23,283 |

Netlist B, the decisive runs repeated after the gain trim's change had landed:

| Corner | Run | Step (ns) | THD (dBc) | HD2 (dBc) | HD3 (dBc) | THD against 0.5 ns (dB) | CPU (s) | Timepoints |
|---|---|---|---|---|---|---|---|---|
| slow_cold | full scale, gain 32 | 0.5 | -97.143 | -120.96 | -97.275 | | 159.3 | 58,535 |
| slow_cold | full scale, gain 32 | 0.75 | -96.825 | -118.49 | -96.964 | +0.319 | 129.0 | 51,044 |
| slow_cold | full scale, gain 32 | 1 | -96.715 | -119.61 | -96.892 | +0.429 | 113.9 | 47,286 |
| sf_cold | full scale, gain 32 | 0.5 | -95.558 | -124.85 | -95.612 | | 153.8 | 58,116 |
| sf_cold | full scale, gain 32 | 0.75 | -95.992 | -122.76 | -96.055 | -0.434 | 119.9 | 50,544 |
| sf_cold | full scale, gain 32 | 1 | -95.987 | -122.06 | -96.052 | -0.429 | 115.2 | 47,025 |
| fast_hot | -6 dBFS, 64 samples | 0.5 | -100.792 | -117.67 | -101.149 | | 61.5 | 29,837 |
| fast_hot | -6 dBFS, 64 samples | 0.75 | -100.846 | -115.95 | -101.255 | -0.054 | 51.9 | 25,438 |
| fast_hot | -6 dBFS, 64 samples | 1 | -101.189 | -118.48 | -101.584 | -0.397 | 48.2 | 23,298 |

At typical, fast_hot and fs_hot, where the THD is -73 to -83 dBc, 1 ns stays within 0.05 dB and 2 ns within 0.11 dB. The cold corners decide it. There the THD is near -97 dBc. On netlist A, 0.75 and 1 ns move it by 0.29 to 0.49 dB, 2 ns by 0.85 dB at slow_cold (and by nothing at sf_cold), and 4 ns by 0.55 and 2.3 dB. On netlist B, 0.75 and 1 ns move it by 0.32 to 0.43 dB. The finer steps scatter as well. At 0.25 and 0.4 ns the figure moves by 0.03 to 0.52 dB. So at the cold corners the figure is good to only about half a dB at any step, and that figure is what `model_thd` is compared with there. The -6 dBFS run at fast_hot (-100.8 dBc) is the corner where `model_thd_level` has the least room. There 0.25 ns agrees with 0.5 ns within 0.02 dB, while 0.75 and 1 ns move the figure by 0.25 and 0.61 dB on netlist A and by 0.05 and 0.40 dB on netlist B. That figure has converged at 0.5 ns, and a coarser step biases it.

HD3 carries the THD and moves with it. In the 0.5 ns runs HD2 sits 17 to 35 dB under the THD (-103 to -125 dBc), and it moves by up to 13 dB between steps (sf_cold, -118.5 at 0.5 ns and -131.5 at 0.25 ns) without moving the THD. The exception is slow_cold at 4 ns, where HD2 rises to 11 dB under the THD.

Because no candidate passed these runs, the wider set was not run. That set is gain codes 0 and 63, the three mismatch samples at typical, and the -6 dBFS run at the other four corners. The THD run at typical keeps its cost of 57,872 timepoints and 117.6 s of transient analysis. At 1 and 2 ns it would have taken 21% and 31% fewer timepoints.

## Noise bench points per decade

On netlist B at typical, one noise run costs the following, measured with `/usr/bin/time` on the run folder that signoff wrote, two ngspice runs each:

| | ngspice CPU (s) | post script CPU (s) | Total (s) |
|---|---|---|---|
| before (ac sweeps at 20 points a decade, old `noise::leaves`) | 4.1 to 4.3 | 89.7 | about 94 |
| after (ac sweeps at 5 points a decade) | 2.7 to 3.0 | 0.55 | about 3.5 |

`noise::leaves` decides which summary entries are leaves by checking whether any other name goes on from them with a dot or an underscore. It compared every pair of the roughly 7,400 names of a summary, and the script calls it eight times a run. It now collects every such prefix in one pass. On the typical run, the old and new scripts print the same output to the last digit, and a tcltest case checks that a longer device name (xm10 beside xm1) is not taken for a child.

The 47 probe ac sweeps feed only the bound on the fully-on nfets, which is about 1.3% of the total in amplitude and so well under 0.1% in power. Output total and bound (uV rms) at 85 C, the condition of the `noise` row, with the two .noise sweeps at 20 points a decade:

| Corner | 20 (before) | 10 | 5 | 2 | 1 |
|---|---|---|---|---|---|
| typical | 164.552 / 2.168 | 164.552 / 2.166 (-0.1%) | 164.552 / 2.157 (-0.5%) | 164.551 / 2.095 (-3.4%) | 164.548 / 1.884 (-13.1%) |
| slow_cold | 155.000 / 2.047 | 155.000 / 2.045 (-0.1%) | 155.000 / 2.036 (-0.5%) | 154.999 / 1.977 (-3.4%) | 154.997 / 1.787 (-12.7%) |
| fast_hot | 175.137 / 2.276 | 175.137 / 2.273 (-0.1%) | 175.136 / 2.264 (-0.5%) | 175.136 / 2.199 (-3.4%) | 175.133 / 1.971 (-13.4%) |
| fs_hot | 172.610 / 2.044 | 172.610 / 2.041 (-0.1%) | 172.610 / 2.033 (-0.5%) | 172.610 / 1.975 (-3.4%) | 172.607 / 1.773 (-13.3%) |
| sf_cold | 155.340 / 2.134 | 155.340 / 2.131 (-0.1%) | 155.340 / 2.122 (-0.6%) | 155.339 / 2.061 (-3.4%) | 155.336 / 1.857 (-13.0%) |

Even one point a decade keeps every total within 0.003%, so by the 1% test alone one point would do. We took five, because the bound is meant to err high. `noise::integrate` is exact for a power law between any two points and assumes no particular grid. The bench only needs the band's two ends. Across a pole, though, a power law between coarse points reads low. A one-pole density reads 0.9% low at five points a decade and 5% low at two, and the probe bound reads 0.5% and 3.4% low. At five points the bound reads low by much less than the margin it already carries (the operating point's g_ds reads up to 15% high). With the bench itself at five points (`signoff sim signoff/hortrack.toml noise --corner typical,slow_cold,fast_hot,fs_hot,sf_cold`, netlist B), the five totals are 164.552, 155.000, 175.136, 172.610 and 155.340 uV, the same as the five-point column.

The two .noise sweeps would pass the 1% test at 10 and at 5 points a decade but fail it at 3. They stay at 20 anyway, because a coarser grid reads the row's own figure low and saves well under a second of ngspice a run. Totals with the .noise sweeps and the ac sweeps both coarser:

| Corner | 20 (before) | 10 | 5 | 3 |
|---|---|---|---|---|
| typical | 164.552 | 164.378 (-0.11%) | 163.689 (-0.52%) | 162.110 (-1.48%) |
| slow_cold | 155.000 | 154.836 (-0.11%) | 154.187 (-0.52%) | 152.699 (-1.48%) |
| fast_hot | 175.137 | 174.952 (-0.11%) | 174.224 (-0.52%) | 172.549 (-1.48%) |
| fs_hot | 172.610 | 172.431 (-0.10%) | 171.723 (-0.51%) | 170.096 (-1.46%) |
| sf_cold | 155.340 | 155.174 (-0.11%) | 154.519 (-0.53%) | 153.015 (-1.50%) |
