# Tail drain margin at slow_cold

## What failed

`clock_high` is set by a replica stack: a 15.6 uA current through a diode-connected copy of the track-side steering device (W=3 L=0.5, one sixteenth of W=48) and a res_high_po below it. The voltage across the resistor stands for the tail drain. In the first cut (follower W=8 L=0.5, resistor 70 um long), the tail drain behind a real steering device sat only 0.088 V above the tail's Vdsat at slow_cold in the operating point, before any clock load on the rail. At fast_hot it sat 0.20 V above, at the other end of the window.

## Cause

Under the constant-gm law the resistor voltage I R scales with the tail overdrive, so the margin above Vdsat scales with it too. It shrinks by about 0.7 at slow_cold and grows by about 1.3 at fast_hot. The follower also drops the rail when it supplies the drivers' average current (about 8 uA), which takes the same amount off the tail drain.

## Fix

The follower and its replica were widened (follower W=32, replica W=8 at L=0.5, a quarter of its current) to keep the drop under load at 10 to 13 mV. A replica steering device with its body on its source was also tried. It widened the spread between the corners rather than narrowing it, so it was dropped.

The fix that worked adds a second current to the resistor. A pfet copy of `trim_ref` (8 DAC units, 5 uA at typical) feeds the same res_high_po, so its share of the voltage is a fixed fraction of a pfet V_SG. That share is largest at slow_cold and smallest at fast_hot, which is the opposite of the overdrive share. The replica stack now runs at 7.8 uA (steering replica W=1.5 L=0.5, one thirty-second of the real device) and the resistor is 84.5 um long at W=1.

| Corner | Tail Vdsat | Tail drain, DC | Tail drain, clocked mean | Margin, clocked | Lowest margin during ripple |
|---|---|---|---|---|---|
| typical | 0.214 V | 0.375 V | 0.364 V | 0.150 V | 0.143 V |
| slow_cold | 0.150 V | 0.311 V | 0.299 V | 0.150 V | 0.143 V |
| fast_hot | 0.276 V | 0.455 V | 0.442 V | 0.166 V | 0.159 V |

The tail here is a bench copy of four nfets W=31 L=2 fed 62.5 uA per unit from `pbias`, with a steering nfet W=48 L=0.5 on top, its gate on `clock_high` and its drain at 1.05 V. Vdsat is the model's own value for the tail.

The resistor was later shortened to 70 um, which puts the margin near 0.1 V at every corner and leaves more for the track-side device at fast_hot (see the note on the track-side margin with low resistors).

The I R level was later replaced by device replicas alone (a tail-type diode under a follower replica with its body on vss), after the crossed corner fs_hot left the tail stack no window. The note on the tail stack window at fs_hot gives the new level and its margins.
