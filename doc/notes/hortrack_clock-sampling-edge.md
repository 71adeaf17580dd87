# Slow sampling edge

## What failed

The settle testbench steps the differential input full scale 1 ns after the falling edge of `clk` and checks that the sample being held does not move. With the first clock cell the held sample moved by about 56 mV at typical, in both directions, against the 0.4 mV of the project's own row. In that cell `hold` crossed half of `clock_high` 1.37 ns after the `clk` edge and `track` 1.94 ns after it.

## Cause

The path from `clk` to the steering gates was about seven gate stages of devices 1 to 2 um wide, so the input step arrived before the real sampling instant. The rising half's follower, with its tail already leaving, then charged its hold capacitor like a peak detector.

## Fix

The clock cell was rebuilt around a single gate between `clk` and the drivers. A NOR of `clk` and the inverted enable (pfets 24 um) makes the hold request. It drives the track pull-down (nfet 7 um) and an nfet pull-up of `hold` from `clock_high` (28 um), which is four times wider, so `hold` crosses half of `clock_high` about 55 ps ahead of `track` at every corner. The opposite pair, the track pull-up from `clock_high` and the hold pull-down, has its gates on `clk` itself, so it is off before the request rises. The clk-gated device of the track pull-up sits on the `clock_high` side of its series enable device, because on the `track` side its channel charge kicked `track` down by about 0.19 V as `clk` fell.

Note that the `clk` pin now carries about 87 fF of gate (charge of one rising edge at typical), where it used to see one small inverter.

The mute path is now a NAND of the track request (`clk` and `en`) and the delayed hold request, followed by the drivers. The delay is an inverter into a res_high_po resistor (W=0.69 L=15) and a 5 um by 5 um MIM unit. With en low the request is held low, both steering nets are pulled to vss by small nfets, and `mute` is forced high, with no driver fighting another.

The edge times below come from a transient of the whole macro at 10 MS/s with the input at 0.9 V. They are from `clk` crossing vdd/2, except the mute times, which are from the hold edge (`hold` at half of `clock_high`) and from the track edge. Mute nets are taken at half of vdd.

| Corner | clock_high | track falls | hold rises | track fall, 10-90% | hold rise, 10-90% | track rise, 10-90% | hold fall, 10-90% | mute rises | mute_b falls | mute falls after track rises |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 1.41 V | 0.22 ns | 0.17 ns | 0.26 ns | 0.16 ns | 0.29 ns | 0.26 ns | 1.05 ns | 1.14 ns | 0.28 ns |
| slow_cold | 1.30 V | 0.24 ns | 0.18 ns | 0.24 ns | 0.17 ns | 0.28 ns | 0.22 ns | 1.24 ns | 1.33 ns | 0.30 ns |
| fast_hot | 1.62 V | 0.21 ns | 0.16 ns | 0.28 ns | 0.17 ns | 0.31 ns | 0.29 ns | 0.90 ns | 1.00 ns | 0.26 ns |

The cell draws about 14 uA from vdd at 10 MS/s at typical, well under the 60 uA of the plan.

The settle and channel benches were run under signoff on the schematic.

| Corner | acquisition_mv | hold_step_mv | error_mv |
|---|---|---|---|
| typical | 0.0013 | 0.00035 | 0.0013 |
| slow_cold | 0.0021 | 0.0040 | 0.0040 |
| fast_hot | 0.0016 | 0.00022 | 0.0016 |

The channel bench at typical gives sample_error_mv = 0.092 and aperture_ns = -0.59.
