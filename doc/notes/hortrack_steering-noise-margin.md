# Noise margin of the tail stack

## What failed

The noise row read 187.3 uV at fast_hot (85 C) against its limit of 200 uV, a margin of 6% on an estimate, and the project's stretch row of 180 uV was missed. The gain trim of the later revision adds about 23 uV in quadrature on top.

## Cause

The steering cell gives 131 uV of the total, and most of it is the tail diode. Each half's diode carries 62.5 uA and the tail mirrors it four times, so the diode's channel noise reaches the hold node with a gain of four in current (73 uV of output noise from each diode, against 25 uV from each of the four tail units). Only the diode node's own pole, near 40 MHz, limits its bandwidth.

## What was tried

Narrower tail units (and their diode) at the same L raise the overdrive and lower gm, but they take the tail's drain margin with them at fs_hot, where the stack margin is already the tightest row of the project.

A capacitor from each diode node to `vss` lowers the diode pole instead. It leaves every DC level alone, so the stack margin stays at 0.080 V. The replica capacitor's current at 4.9 MHz still reaches the tail, because the new pole stays well above the signal. The diode node then follows the replica current a little later, and at fs_hot the residual gate-source ripple even falls.

| Variant | Noise, fast_hot | Steering share | Stack margin, fs_hot | Replica ratio, fs_hot | Replica ratio, slow_cold | Bandwidth, slow_cold |
|---|---|---|---|---|---|---|
| as before (tail W=100) | 187.33 uV | 131.37 uV | 0.080 V | 3.45 | 5.99 | 90.8 MHz |
| tail W=75 | 184.40 uV | 127.16 uV | 0.059 V | 3.10 | not run | not run |
| tail W=60 | 181.36 uV | 122.71 uV | 0.040 V (row missed) | not run | not run | not run |
| 2 pF on each diode | 177.38 uV | 116.70 uV | 0.080 V | 3.66 | 4.48 | 83.0 MHz |
| 3 pF on each diode | 174.46 uV | 112.19 uV | 0.080 V | 3.71 | 3.90 | 80.6 MHz |
| 4 pF on each diode | 172.24 uV | not read | 0.080 V | 3.72 | not run | not run |

With 3 pF, THD at fs_hot read -76.93 dBc (against -75.93 dBc before), and at sf_cold the replica ratio read 3.98 and the bandwidth 78.8 MHz. Settling at fs_hot stayed at 0.055 mV. The replica ratio at the cold corners falls with the filter, which is what limits it.

The figures come from `signoff sim signoff/hortrack.toml BENCH --corner CORNER` (benches noise at 85 C, channel, track and thd) on copies of the project with the sampler core extracted and the other blocks on their schematics, before the gain trim was in the top cell. The capacitor variants used a plain capacitor in the copy's top cell.

## Fix

Each diode node has a 3 pF MIM capacitor (W=39 L=39) to `vss` in the steering cell. The tail width stays at W=100, so the stack margin is not traded for noise. Whether the stretch row is met with the gain trim in place is read from the sign-off run, which the datasheet cites.

The filters were removed again, because they delayed C_R's current into the tail and a full-scale step at the start of the track phase then missed the settling row (design note on the replica current's delay).
