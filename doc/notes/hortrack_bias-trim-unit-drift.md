# Trim unit current and its drift over temperature

## What failed

With the DAC unit made by the V_SG/R law alone, the trim bench at typical (20 fixed-seed mismatch samples) had left a worst residual offset of about 1.44 mV across -40, 27 and 85 C, close to the specification's limit of 1.5 mV. The trim range was also short. One code moved the input-referred offset by about 0.62 mV, a half range of about 19.5 mV, and mean plus three sigma of the untrimmed offset over the half range came to about 0.81 against 0.75.

The drift bench in the run folder (the bias cell driving two trim DACs at codes 63 and 0 and four output buffers, tt models, 3.3 V, operating points) gave the differential output step per code below.

| Temperature | Unit current | Step per code | Against 27 C |
|---|---|---|---|
| -40 C | 0.673 uA | 0.629 mV | +15.0% |
| 27 C | 0.625 uA | 0.547 mV | |
| 85 C | 0.582 uA | 0.492 mV | -10.0% |

## Cause

The output follower's 1/gm rises by about 7% at -40 C and falls by about 3% at 85 C, because its current comes from the constant-gm bias and falls at cold. A V_SG/R unit rises at cold too (+7.7% at -40 C), so the two errors add instead of cancelling. A unit copied from the constant-gm core alone moves the other way and by far more (-29% at -40 C, +26% at 85 C).

## Fix

The trim_ref diode (8 units W=1 L=4) is now fed by both laws. A V_SG/R copy (MTR5, W=2.42 L=4, about 4.8 uA) and a constant-gm copy from nbias (MTR10, W=0.6 L=2, about 2.4 uA) are summed, so one third of the current is constant-gm. The ratio was picked from the drift bench, where it puts both ends of the temperature range at the same error. The unit is 0.90 uA at typical, 1.44 times the old one.

The clock_high replica used a copy of trim_ref (MCH8, 5 uA) for its margin over the tail Vdsat. It now has its own V_SG/R diode, clock_ref (MTR11 and MTR12, with MTR13 pulling it to vdd while disabled), which copies the old trim_ref path device for device. In the operating point, clock_high and the tail_ref level are unchanged to 0.1 mV at typical, slow_cold and fast_hot.

| Condition | Unit current | Step per code | Against 27 C |
|---|---|---|---|
| tt, 3.3 V, -40 C | 0.852 uA | 0.778 mV | +1.3% |
| tt, 3.3 V, 27 C | 0.899 uA | 0.768 mV | |
| tt, 3.3 V, 85 C | 0.944 uA | 0.778 mV | +1.3% |
| tt, 3.0 V, 27 C | 0.878 uA | 0.771 mV | +0.4% |
| tt, 3.6 V, 27 C | 0.917 uA | 0.765 mV | -0.4% |
| ss, 3.0 V, -40 to 85 C | 0.850 to 0.932 uA | 0.779 to 0.795 mV | within 2.1% of ss 27 C |
| ff, 3.6 V, -40 to 85 C | 0.906 to 1.028 uA | 0.714 to 0.761 mV | -2.6% to +3.8% of ff 27 C |

The trim bench at typical then gave the figures below (schematic, 20 samples).

| Figure | Before | After |
|---|---|---|
| residual_mv, worst | about 1.44 mV | 0.794 mV |
| residual_room_mv, worst | | 0.417 mV |
| untrimmed offset, sigma | about 5.7 mV | 5.37 mV |
| range_ratio, mean plus and minus three sigma | about 0.81 | -0.606 to 0.578 |
| lsb_mv | about 0.62 mV | 0.827 to 0.907 mV |

Note that at code 63 the bit 5 switch now drops up to 70 mV at fast_hot (37 mV at slow_cold), more than the 40 mV its sizing aimed at. The units stay in saturation at slow_cold, where the headroom is smallest, with 0.69 V across a bit 5 unit against a Vdsat of 0.35 V.

The clock_ref path (MTR11 to MTR13) was later removed with the resistor of the clock_high level, when that level moved to device replicas alone (see the note on the tail stack window at fs_hot). The trim_ref path itself is unchanged.
