# Tail stack window at fs_hot

## What failed

The channel bench checks the tail stack with the p input at its 0.7 V trough in track. At fs_hot (fs, 3.6 V, 85 C, resistors and capacitors low) it printed `track_margin_v` = -0.051 V, so the track-side steering device was in triode, and `tail_margin_v` = 0.043 V. The stack_margin row asks for 0.05 V. The track bench gave a `replica_ratio` of 3.14 at the same corner, just over its limit of 3.

## Cause

The tail unit's V_DS and the track-side device's V_DS add up to the hold node's trough. The two margins therefore add up to the trough less both Vdsats, whatever `clock_high` does. `clock_high` only sets the split. At fs_hot that sum was -0.005 V in the operating point, against 0.184 V at fast_hot.

Three things meet at fs_hot. The constant-gm bias runs every tail unit at 104 uA instead of 62.5 uA, because low resistors and the hot mobility both raise its current. The tail units (W=25 L=1.5) then need a Vdsat of 0.317 V, and the track-side device (W=48 L=0.5 at 416 uA) needs 0.246 V. The hold trough is also lower than at fast_hot (0.558 V against 0.705 V), because the sampler follower's V_GS is larger there (1.16 V). The I R level of the bias cell put `clock_high` at 1.61 V, which left the tail 0.043 V and nothing for the track-side device.

## Fix

The window was opened by lowering both Vdsats, and `clock_high` now comes from device replicas alone.

| Device | Before | After |
|---|---|---|
| tail diode MDP, MDN | W=25 L=1.5 | W=100 L=1.5 |
| tail units MTP1..4, MTN1..4 (k = 4, separate instances) | W=25 L=1.5 | W=100 L=1.5 |
| track-side MSTP, MSTN | W=48 L=0.5 | W=64 L=0.5 |
| hold-side MSHP, MSHN | W=48 L=0.5 | W=64 L=0.5 |
| clock_high level | 7.8 uA through a track-side replica (W=1.5 L=0.5) and RCH (res_high_po, 70 um), plus 5 uA of V_SG/R current (MCH8, MTR11 to MTR13) | 15.6 uA through a follower replica MCH2 (W=16 L=0.5, body on vss) and a tail-type diode MCH3 (W=8 L=1.5) |
| clock_high follower MCH4, its bias MCH5 | 2 x W=16 L=0.5 at 31 uA | 2 x W=32 L=0.5 at 62.5 uA |

The diode feeds are unchanged (62.5 uA), so the tail currents are the same. At fs_hot the tail Vdsat falls from 0.317 to 0.171 V and the track-side Vdsat from 0.246 to 0.198 V. The window there is now 0.186 V in the operating point. The hold-side device keeps the width of the track side, so the tail still splits evenly between them during the make-before-break overlap at the hold edge.

The level works like a wide-swing cascode bias. MCH3 is a tail-type nfet (L=1.5) at 3.1 times the tail's current density, so its V_GS is the tail's V_GS plus about 0.8 of the tail overdrive. The track-side device, with its body on vss, hangs under that gate voltage and puts the tail drain at Vdsat plus a margin that scales with the overdrive. That part alone leaves too little at the cold corners, where the overdrive is small. In a trial with a diode alone, balanced for fs_hot, the tail kept only 0.05 V at slow_cold. The follower replica MCH2 therefore keeps its body on vss, unlike the follower MCH4, and lifts `clock_high` by its body-effect step, 0.22 to 0.26 V over the corners. That step is the part of the margin that does not shrink with the overdrive. The resistor and the V_SG/R current are gone from the level. The res_high_po stays in the bias core.

The track-side device was kept narrow on purpose, because HD3 at fs_hot grows with its width and falls with its margin. The likely cause is its gate-drain capacitance, which sits on the hold node and grows with the signal as the device nears triode at the trough, so the replica capacitors cannot cancel its current. THD at fs_hot for the sizes tried, each from `signoff sim build/crossed/crossed.toml thd --corner fs_hot --schematic --samples 0` in a copy of the tree with those sizes (schematic):

| Tail units W | Track and hold side W | MCH3 W | clock_high | Tail margin | Track margin | THD |
|---|---|---|---|---|---|---|
| 25 (landed) | 48, 48 | I R level | 1.615 V | 0.043 V | -0.051 V | -75.2 dBc |
| 62.5 | 144, 144 | 8.5 | 1.389 V | 0.103 V | 0.093 V | -66.2 dBc |
| 62.5 | 144, 48 | 8.5 | 1.389 V | 0.103 V | 0.093 V | -66.6 dBc |
| 62.5 | 96, 96 | 8.5 | 1.389 V | 0.072 V | 0.104 V | -71.6 dBc |
| 62.5 | 48, 48 | 8.5 | 1.389 V | 0.006 V | 0.132 V | -80.8 dBc |
| 62.5 | 48, 48 | 6.5 | 1.451 V | 0.046 V | 0.076 V | -78.1 dBc |
| 100 | 48, 48 | 8.5 | 1.389 V | 0.041 V | 0.128 V | -79.4 dBc |
| 100 | 48, 48 | 6.5 | 1.451 V | 0.082 V | 0.073 V | -74.2 dBc |
| 100 | 64, 64 | 7.5 | 1.417 V | 0.091 V | 0.091 V | -73.3 dBc |
| 100 | 64, 64 | 8 (chosen) | 1.402 V | 0.080 V | 0.103 V | -74.9 dBc |

The margins in this table are the operating point of the channel bench's circuit at fs_hot, run by hand in ngspice on the same netlists. THD improves as the track-side device gets narrower and further from triode. The chosen sizes give both margins at least 0.08 V at every corner with THD where it was. W=144 would give the widest window (0.198 V) but costs 9 dB of THD at fs_hot.

## Result

Channel bench, p input at its trough, `signoff sim build/crossed/crossed.toml channel --corner NAME --schematic --samples 0`, schematic netlists, 2026-12-21. Before is the landed design as first recorded. A rerun in a copy of the tree with the present top cell gave the same margins. The crossed corners are listed in the note on crossed corners.

| Corner | Tail margin before | Track margin before | Tail margin after | Track margin after |
|---|---|---|---|---|
| typical | 0.103 V | 0.341 V | 0.137 V | 0.416 V |
| slow_cold | 0.117 V | 0.534 V | 0.128 V | 0.590 V |
| fast_hot | 0.089 V | 0.092 V | 0.140 V | 0.210 V |
| fs_hot | 0.043 V | -0.051 V | 0.080 V | 0.103 V |
| ss_lowv_hot | 0.070 V | 0.218 V | 0.098 V | 0.337 V |
| ff_lowv_hot | 0.075 V | 0.209 V | 0.132 V | 0.287 V |
| ff_highv_cold | 0.141 V | 0.454 V | 0.167 V | 0.500 V |
| sf_lowv_cold | 0.118 V | 0.674 V | 0.180 V | 0.680 V |
| ss_cold_rclow | 0.109 V | 0.483 V | 0.124 V | 0.554 V |
| ff_hot_rchigh | 0.112 V | 0.207 V | 0.148 V | 0.297 V |

The track bench (`signoff sim build/crossed/crossed.toml track`, schematic) gives a bandwidth of 95.3 MHz at slow_cold, the lowest, and a replica_ratio of 4.00 at fs_hot, the lowest (3.14 before, on the track bench as it is now). At typical the bandwidth went from 126.8 to 122.6 MHz. THD is -72.1 dBc at typical and -74.9 dBc at fs_hot. Over ten mismatch samples at typical it stays between -72.24 and -72.13 dBc. Every other row is met at every corner, as the note on crossed corners lists. With the extracted sampler core, replica_ratio at fs_hot is 3.52 after the repair and 2.88 before, so the landed design would also have missed replica_feedforward there.

## Noise

A lower tail overdrive means more tail gm for the same current, so the tail units' current noise rises. The noise bench (`signoff sim build/crossed/crossed.toml noise --corner NAME --schematic --samples 0`, schematic, 85 C as the row asks, before in a copy of the tree with the landed cells) gives:

| Corner | output_uvrms before | output_uvrms after | Steering share before | Steering share after |
|---|---|---|---|---|
| typical | 165.6 uV | 177.3 uV | 103.4 uV | 121.5 uV |
| fast_hot | 174.6 uV | 189.3 uV | 109.6 uV | 131.9 uV |
| fs_hot | 173.0 uV | 184.7 uV | 106.4 uV | 124.8 uV |

The row (200 uV) is still met, with 11 uV left at fast_hot instead of 25 uV. slow_cold gives 166.2 uV after the repair. The noise goes with the tail's Vdsat, not with how it is reached, so any repair that opens the window on the tail side pays it. Tail units at W=75 would give back part of it at the cost of 0.02 V of window at fs_hot.

## The diode node

The wider tail puts more gate on `diode_p`, next to the 516 fF of C_R. The tail units and the diode now carry about 1.6 pF of gate (0.33 pF each, against 0.085 pF before), while the diode's gm rises less, by the square root of the width. The pole of the node, from an ac current into `diode_p` in the channel circuit at 0.9 V input (run by hand in ngspice), moved as follows.

| Corner | Diode gm before | Pole before | Diode gm after | Pole after |
|---|---|---|---|---|
| typical | 0.44 mS | 61 MHz | 0.79 mS | 45 MHz |
| slow_cold | 0.40 mS | 52 MHz | 0.67 mS | 36 MHz |
| fs_hot | 0.50 mS | 75 MHz | 0.98 mS | 55 MHz |

At 4.9 MHz the lowest pole adds about 8 degrees of lag to the replica current, against 5.4 degrees before. replica_ratio stays at 4.0 or more at every corner. Scaling the diode feed up with a wider diode would raise the pole, but it changes the mirror ratio that C_R relies on, so C_R would have to grow with it.

## The clock_high rail under load

Each driver edge now draws about 0.5 pC from `clock_high`. A clocked transient of the channel (10 MS/s, inputs at 0.7 and 1.1 V, schematic, run by hand in ngspice) gives:

| Corner | clock_high, operating point | Mean, clocked | Ripple, peak to peak | Tail margin late in track | Track margin late in track |
|---|---|---|---|---|---|
| typical | 1.251 V | 1.242 V | 23 mV | 0.133 V | 0.422 V |
| slow_cold | 1.262 V | 1.252 V | 20 mV | 0.124 V | 0.596 V |
| fs_hot | 1.402 V | 1.394 V | 29 mV | 0.079 V | 0.108 V |

The follower's bias was doubled because with the first sizes tried (steering devices W=144) the rail sat 20 to 25 mV below its operating point in the clocked run and took most of the track phase to recover from each edge. Before the change the mean sat 16 to 18 mV low with the same 24 pF, and the ripple was 25 to 31 mV.
