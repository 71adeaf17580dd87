# Track-side margin at fast_hot with low resistors

## What failed

In the sign-off run R1 the channel bench printed a V_DS margin over Vdsat of only 16 mV for the track-side steering device at fast_hot (ff, 3.6 V, 85 C, resistors low), with the p input at its 0.7 V trough. The tail units keep 0.15 V there. Every row still passes, and THD at fast_hot is -69.5 dBc, but the device is at the edge of saturation.

## Cause

`clock_high` is an I R drop on a res_high_po, and with the constant-gm current (itself about 1/R squared) the drop goes as 1/R. The bias cell's own benches used the PDK's tt, ss and ff sections, which keep the resistors nominal, and gave 1.42 to 1.53 V. The sign-off corners move the resistors with the process, and `clock_high` then reaches about 1.30 V at slow_cold and 1.62 V at fast_hot. At fast_hot the higher tail drain eats the track device's headroom.

## Fix

The tail drain was set about 0.15 V over the tail's Vdsat everywhere, which left the track-side device the whole squeeze at fast_hot. The clock_high resistor (RCH) was shortened from 84.5 to 70 um, so the tail drain sits about 0.1 V over Vdsat and the two devices share the trough's headroom. Channel bench on the schematic, p input at its trough:

| Corner | Tail margin | Track-side margin |
|---|---|---|
| typical | 0.103 V | 0.341 V |
| slow_cold | 0.117 V | 0.534 V |
| fast_hot | 0.089 V | 0.092 V |

THD at fast_hot went from -69.5 to -75.0 dBc. A level set by device replicas alone, free of the resistor corner, would still be better, and the crossed corners are yet to be run.

The crossed corners were run later. At fs_hot (fs, 3.6 V, 85 C, resistors low) this level put `clock_high` at 1.61 V, and the track-side device was in triode (-0.051 V). The resistor has since left the level, which now comes from a tail-type diode and a follower replica with its body on vss, and the tail and steering devices were widened. The note on the tail stack window at fs_hot has the figures.
