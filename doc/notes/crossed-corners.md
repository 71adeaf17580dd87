# Crossed corners

The project's configuration judges every row at typical (tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, resistors and capacitors high), fast_hot (ff, 3.6 V, 85 C, low) and fs_hot (fs, 3.6 V, 85 C, low). The extremes pair a slow process with low supply and cold, and a fast one with high supply and heat. The tail stack and the constant-gm bias do not follow that pairing, so six more crossings were run from a scratch configuration that includes the project's own and adds these corners:

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_lowv_hot | ss | 3.0 V | 85 C | nominal |
| ff_lowv_hot | ff | 3.0 V | 85 C | nominal |
| ff_highv_cold | ff | 3.6 V | -40 C | nominal |
| sf_lowv_cold | sf | 3.0 V | -40 C | nominal |
| ss_cold_rclow | ss | 3.0 V | -40 C | low |
| ff_hot_rchigh | ff | 3.6 V | 85 C | high |

Every figure below, except in the last section, is a schematic figure from `signoff sim CONFIG BENCH --corner NAME`, run on 2026-12-21. The runs before the repair came first, while the top cell still carried estimated wire loads on the hold and diode nets. The runs after it add `--schematic --samples 0`, because the sampler core has since been drawn and the configuration would otherwise simulate its extraction, and the top cell now leaves those wire loads to the extraction. The limits are the specification's rows, and the channel bench holds the p input at its 0.7 V trough for the margins.

## Before the repair

The landed design (tail units W=25 L=1.5, steering devices W=48 L=0.5, `clock_high` from an I R drop), channel bench:

| Corner | stack_margin_v | tail_margin_v | track_margin_v | sample_error_mv | output_cm_v | supply_ma |
|---|---|---|---|---|---|---|
| typical | 0.103 | 0.103 | 0.341 | 0.092 | 1.991 | 1.383 |
| slow_cold | 0.117 | 0.117 | 0.534 | 0.017 | 2.181 | 0.811 |
| fast_hot | 0.089 | 0.089 | 0.092 | 0.064 | 1.823 | 2.333 |
| fs_hot | -0.051 | 0.043 | -0.051 | 0.029 | 1.656 | 2.449 |
| ss_lowv_hot | 0.070 | 0.070 | 0.218 | 0.042 | 1.961 | 1.741 |
| ff_lowv_hot | 0.075 | 0.075 | 0.209 | 0.027 | 1.802 | 1.592 |
| ff_highv_cold | 0.141 | 0.141 | 0.454 | 0.067 | 2.038 | 1.011 |
| sf_lowv_cold | 0.118 | 0.118 | 0.674 | 0.013 | 2.361 | 0.943 |
| ss_cold_rclow | 0.109 | 0.109 | 0.483 | 0.013 | 2.198 | 1.333 |
| ff_hot_rchigh | 0.112 | 0.112 | 0.207 | 0.038 | 1.794 | 1.365 |

Only fs_hot failed a channel row: stack_margin, with the track-side device in triode (-0.051 V). replica_feedforward was also close to its limit of 3 there (3.14 on the track bench in a copy of the tree with the landed cells). Every crossing met every channel row, and the lowest stack margin among them was 0.070 V at ss_lowv_hot. The window for the two margins is smallest where the tail current is largest, at hot corners with low resistors, and fs_hot also has the lowest hold trough.

## After the repair

Tail units and their diode at W=100 L=1.5, steering devices at W=64 L=0.5, and `clock_high` from a tail-type replica diode (see the note on the tail stack window at fs_hot).

Channel bench:

| Corner | stack_margin_v | tail_margin_v | track_margin_v | sample_error_mv | output_cm_v | supply_ma |
|---|---|---|---|---|---|---|
| typical | 0.137 | 0.137 | 0.416 | 0.092 | 1.993 | 1.425 |
| slow_cold | 0.128 | 0.128 | 0.590 | 0.00961 | 2.182 | 0.837 |
| fast_hot | 0.140 | 0.140 | 0.210 | 0.041 | 1.827 | 2.405 |
| fs_hot | 0.080 | 0.080 | 0.103 | 0.061 | 1.664 | 2.521 |
| ss_lowv_hot | 0.098 | 0.098 | 0.337 | 0.038 | 1.964 | 1.799 |
| ff_lowv_hot | 0.132 | 0.132 | 0.287 | 0.021 | 1.804 | 1.645 |
| ff_highv_cold | 0.167 | 0.167 | 0.500 | 0.064 | 2.039 | 1.039 |
| sf_lowv_cold | 0.180 | 0.180 | 0.680 | 0.014 | 2.361 | 0.973 |
| ss_cold_rclow | 0.124 | 0.124 | 0.554 | 0.00522 | 2.201 | 1.372 |
| ff_hot_rchigh | 0.148 | 0.148 | 0.297 | 0.033 | 1.796 | 1.409 |

Track, settle, hold and startup benches:

| Corner | bandwidth_mhz | replica_ratio | error_mv | hold_step_mv | feedthrough_db | time_us |
|---|---|---|---|---|---|---|
| typical | 122.6 | 8.580 | 0.00188 | 0.00188 | -84.12 | 0.142 |
| slow_cold | 95.34 | 7.113 | 0.012 | 0.012 | -83.63 | 0.194 |
| fast_hot | 158.6 | 6.652 | 0.00066 | 0.00066 | -85.68 | 0.123 |
| fs_hot | 154.4 | 4.004 | 0.00162 | 0.00162 | -85.83 | 0.121 |
| ss_lowv_hot | 120.9 | 6.350 | 0.00172 | 0.00172 | -84.25 | 0.177 |
| ff_lowv_hot | 120.0 | 8.421 | 0.00359 | 0.00359 | -84.75 | 0.162 |
| ff_highv_cold | 122.8 | 9.601 | 0.00298 | 0.00298 | -84.03 | 0.071 |
| sf_lowv_cold | 117.6 | 10.46 | 0.00542 | 0.00542 | -83.61 | 0.210 |
| ss_cold_rclow | 151.0 | 7.463 | 0.000838 | 0.000838 | -84.12 | 0.185 |
| ff_hot_rchigh | 101.5 | 8.904 | 0.0053 | 0.0053 | -85.00 | 0.096 |

THD, 4.9 MHz, 0.8 Vpp, 10 MS/s, no mismatch:

| Corner | thd_dbc | hd3_dbc |
|---|---|---|
| typical | -72.1 | -72.1 |
| fs_hot | -74.9 | -74.9 |

Every row is met at every corner listed. The lowest stack margin is 0.080 V at fs_hot, where the tail takes the smaller part of the window. THD was not run at the six crossings.

## With the extracted sampler core

The project's configuration now simulates the drawn sampler core, extracted with capacitance only, under every row. The channel and track benches were run that way too after the repair (`signoff sim build/crossed/crossed.toml BENCH --corner NAME --samples 0`, extracted sampler, the other blocks schematic):

| Corner | stack_margin_v | tail_margin_v | track_margin_v | bandwidth_mhz | replica_ratio |
|---|---|---|---|---|---|
| typical | 0.136 | 0.136 | 0.414 | 115.9 | 6.76 |
| slow_cold | 0.128 | 0.128 | 0.587 | 91.0 | 6.21 |
| fast_hot | 0.140 | 0.140 | 0.208 | 148.3 | 5.17 |
| fs_hot | 0.080 | 0.080 | 0.098 | 144.4 | 3.52 |
| ss_lowv_hot | 0.098 | 0.098 | 0.332 | 114.0 | 5.18 |
| ff_lowv_hot | 0.132 | 0.132 | 0.286 | 113.2 | 6.47 |
| ff_highv_cold | 0.167 | 0.167 | 0.500 | 116.4 | 7.52 |
| sf_lowv_cold | 0.180 | 0.180 | 0.681 | 111.4 | 8.10 |
| ss_cold_rclow | 0.124 | 0.124 | 0.550 | 141.9 | 5.81 |
| ff_hot_rchigh | 0.148 | 0.148 | 0.296 | 96.5 | 7.32 |

The extracted core lowers replica_ratio, most at fs_hot (3.52). The landed design gives 2.88 there on the same extracted core, under the row's limit of 3, with stack margins of 0.042 V (tail) and -0.056 V (track side). THD at fs_hot on the extracted core is -75.9 dBc after the repair.

In these runs signoff reported the function rows as not measured where sample_error_mv fell below about 0.03 (four or five corners in each set), because it took such small values for a missing unit prefix. The figures are in mV and meet the 1 mV limit. The project's configuration has since listed sample_error_mv as printed in the channel bench's own unit.

## With the gain trim

The crossings were run again with the gain trim in place and the sampler core
extracted, at gain codes 0, 32 and 63 (run X2 on 2026-12-21, on the circuits
of R6: the runs of `make crossings`, that is the channel and track benches at
the six crossings, the gain_headroom bench at all eleven corners and THD at
sf_lowv_cold, from a copy of `bench/crossings.toml` that differed only in its
comments; the headroom deck was then committed and gave the same figures again
at typical and sf_lowv_cold). Every channel and track row was met at every crossing and
code:

| Corner | stack_margin_v | output_cm_v | supply_ma | bandwidth_mhz (code 63) | replica_ratio |
|---|---|---|---|---|---|
| ss_lowv_hot | 0.098 | 1.937 | 1.898 | 90.8 | 4.40 |
| ff_lowv_hot | 0.132 | 1.780 | 1.736 | 89.1 | 4.81 |
| ff_highv_cold | 0.167 | 2.025 | 1.094 | 91.2 | 4.62 |
| sf_lowv_cold | 0.180 | 2.347 | 1.023 | 86.2 | 4.70 |
| ss_cold_rclow | 0.124 | 2.184 | 1.444 | 114.1 | 4.94 |
| ff_hot_rchigh | 0.148 | 1.774 | 1.486 | 74.9 | 4.07 |

The gain code moves none of these margins, and the bandwidth is lowest at code
63 (74.9 MHz at ff_hot_rchigh, 80.4 MHz at code 0). The largest sample error
was 0.065 mV (ff_highv_cold).

The gain trim's own headroom, V_DS - V_dsat in track with the p half at its
0.7 V trough and the n half at its 1.1 V peak (bench gain_headroom; the gain
code does not move it):

| Corner | sense pair, p side | tail, n side | diode load, p side |
|---|---|---|---|
| typical | 0.634 | 0.492 | 0.894 |
| slow_cold | 0.877 | 0.226 | 0.967 |
| fast_hot | 0.336 | 0.713 | 0.841 |
| fs_hot | 0.058 | 0.840 | 0.918 |
| sf_cold | 1.123 | 0.090 | 0.896 |
| ss_lowv_hot | 0.389 | 0.169 | 0.875 |
| ff_lowv_hot | 0.391 | 0.334 | 0.812 |
| ff_highv_cold | 0.872 | 0.816 | 0.927 |
| sf_lowv_cold | 1.086 | 0.048 | 0.906 |
| ss_cold_rclow | 0.780 | 0.122 | 0.992 |
| ff_hot_rchigh | 0.523 | 0.886 | 0.801 |

The five signed-off corners give the figures beside the devices in the
schematic. The tail has least room at sf_lowv_cold: 0.048 V, under the 0.090 V
of sf_cold, which differs from it only in its resistors and capacitors
(nominal against high). The bias current is set by a resistor, so nominal
resistors give the tail more current and more V_dsat; that is the likely
cause, not run apart. The tail is still saturated there, and no row holds it. THD at
sf_lowv_cold reads -87.9, -88.9 and -83.5 dBc at codes 0, 32 and 63, against
-84.8, -97.3 and -82.4 dBc at sf_cold (R6), so the thin tail shows no
distortion of its own. The trims, the procedures, noise, settling and hold
were not run at the crossings.

## Two more crossings, and the held levels (X3, H1)

The gain trim's tail and sense pair were found short of room at two crossings
with low passives, sf_lowv_cold_rclow (sf, 3.0 V, -40 C) and
fs_lowv_hot_rclow (fs, 3.0 V, 85 C), and at the held levels, which the bench
above did not read. Both crossings are now in `bench/crossings.toml`, the
headroom bench reads track and held levels, and the gain trim was changed
(note on the tail and diode-load room). With the change, run H1 gives at
least 0.118 V over V_dsat for every bias point of the gain trim at all
thirteen corners, and run X3 (channel and track at the eight crossings at
codes 0, 32 and 63, on the circuits of commit 1c5eb78) met every channel and
track row: stack margin 0.067 V least (fs_lowv_hot_rclow), output common mode
2.355 V highest (sf_lowv_cold_rclow), bandwidth 74.8 MHz lowest
(ff_hot_rchigh, code 63) and replica ratio 3.41 lowest (fs_lowv_hot_rclow).
THD at codes 0, 32 and 63 reads -88.3, -88.5 and -85.2 dBc at sf_lowv_cold,
-79.6, -79.7 and -79.4 dBc at sf_lowv_cold_rclow and -80.9, -80.0 and
-79.1 dBc at fs_lowv_hot_rclow. The trims, the procedures, noise, settling
and hold were not run at the crossings.
