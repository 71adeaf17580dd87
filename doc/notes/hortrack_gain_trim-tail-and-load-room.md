# Gain trim tail and diode-load room

## What failed

The gain trim's headroom bench read its margins (V_DS over V_dsat) from an operating point in track, at eleven corners. Read also at the held levels, which sit 65 to 95 mV under the track levels at typical, and at two more crossings with low passives, two bias points left saturation (schematic netlists with the trim bits merged, sampler core extracted, codes 0 and 63 within 0.1 mV of each other):

| Corner | Point | Track | Held |
|---|---|---|---|
| sf_lowv_cold_rclow (sf, 3.0 V, -40 C, passives low) | n tail at the n peak | -0.009 V | 0.077 V |
| fs_lowv_hot_rclow (fs, 3.0 V, 85 C, passives low) | p sense device at the p trough | 0.016 V | -0.022 V |
| fs_hot | p sense device at the p trough | 0.061 V | 0.016 V |

No row failed, but the rows hold only at the signed-off corners and at the track level.

## Cause

Each tail was four pbias units on their gate, so its V_dsat was the pbias master's, 0.31 V at sf_lowv_cold_rclow, where the sense device's threshold of 1.23 V over a hold peak of 1.40 V leaves the tail 0.30 V. The sense device's margin at the trough is the hold node plus its threshold less the diode load's V_GS. With low resistors at 85 C the constant-gm bias runs 64 uA into each side, and the W=0.6 L=10 diode fingers sat at 1.53 V of V_GS.

## Fix

- The tails take a gate of their own. One nbias unit (W=2.5 L=2, 10 uA) draws current from a pmos diode (W=20 L=2) at a quarter of the pbias units' current density, and each tail is four of that diode (W=80 L=2, 39 uA at typical). The tail's V_dsat falls from 0.38 to 0.20 V at typical. The gain trim's bias port is now `nbias`. When the part is disabled the bias holds nbias at vss and the enable pfet holds the tail gate at vdd.
- The diode loads and the DAC units went from W=0.6 L=10 to W=0.72 L=8, 1.5 times the W/L at nearly the same area. The diode's V_GS falls from 1.33 to 1.23 V at typical and from 1.53 to 1.39 V at fs_lowv_hot_rclow.

A first try at W=1.2 L=10 (twice the W/L) kept the unit's current sigma, but doubled the gate area on the diode node and slowed the correction pole. The settle bench at code 63 then read 0.385 mV at sf_cold against 0.063 mV before, too close to the specification's 0.4 mV, and 0.447 mV with the old tails. At W=0.72 L=8 the pole is faster than at W=0.6 L=10 (gm 1.22 times at 0.96 times the area, an estimate), and the unit's current sigma, which goes with 1/L at a fixed current, is about 1.25 times larger.

| Units | Settle acquisition at code 63, typical | sf_cold | slow_cold |
|---|---|---|---|
| W=0.6 L=10, old tails | 0.0118 mV | 0.0630 mV | 0.0606 mV |
| W=1.2 L=10, new tails | 0.1106 mV | 0.3850 mV | 0.3146 mV |
| W=0.72 L=8, new tails | 0.0044 mV | 0.0041 mV | 0.0078 mV |

Least margin of the sense pair and of the tails, worst of track and held, of either half and of codes 0 and 63, at each corner. After is run H1 (`signoff sim bench/crossings.toml gain_headroom --samples 0 --at gain=0,63` on commit 1c5eb78), before is the same bench on commit 6b1b339 at code 0. Both use the schematic netlists with the sampler core extracted.

| Corner | Sense pair, before | after | Tails, before | after |
|---|---|---|---|---|
| typical | 0.580 | 0.679 | 0.494 | 0.671 |
| slow_cold | 0.818 | 0.889 | 0.230 | 0.339 |
| fast_hot | 0.285 | 0.418 | 0.715 | 0.978 |
| fs_hot | 0.016 | 0.163 | 0.842 | 1.115 |
| sf_cold | 1.058 | 1.122 | 0.095 | 0.199 |
| ss_lowv_hot | 0.346 | 0.482 | 0.171 | 0.402 |
| ff_lowv_hot | 0.345 | 0.456 | 0.336 | 0.548 |
| ff_highv_cold | 0.807 | 0.873 | 0.819 | 0.938 |
| sf_lowv_cold | 1.016 | 1.087 | 0.052 | 0.171 |
| ss_cold_rclow | 0.713 | 0.805 | 0.125 | 0.273 |
| ff_hot_rchigh | 0.478 | 0.578 | 0.889 | 1.081 |
| sf_lowv_cold_rclow | 0.957 | 1.039 | -0.009 | 0.133 |
| fs_lowv_hot_rclow | -0.022 | 0.118 | 0.365 | 0.627 |

The diode loads keep at least 0.75 V everywhere. The gain bench with the final sizes (`signoff sim signoff/hortrack.toml gain`, all its rows) read a largest step of 0.0887% and a smallest of 0.068% over 10 samples at typical, 15 codes to spare at worst (fast_hot process), and the procedure 0 LSB from the best code; the nominal gain at typical runs from 0.85643 to 0.89972. With the W=1.2 L=10 units, THD at code 0 at typical read -72.14 dBc, the bandwidth at code 63 at sf_cold 68.13 MHz and the noise at 85 C at fast_hot 175.7 uV. The supply current at typical rose by 12 uA to 1.515 mA.
