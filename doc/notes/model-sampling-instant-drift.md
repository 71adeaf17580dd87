# Held-level block run: the gate's drift and the staircase's memory

## What failed

The model's sampler now has a fifth-order held transfer for each half and keeps the gate at an instant that moves with the gate's level, both from the held-level block run. The first versions of that run failed twice.

At fs_hot the fitted instant differed between a rising and a falling ramp at the same level by up to 120 ps near the ends of the range (185 against 68 ps at the top level), while near mid-scale the two agreed within 10 ps.

With ramps placed between the still levels, the still levels scattered about their fifth-order fit by 8 uV rms in an alternating pattern, a still level after a ramp sitting about 20 uV off one after another still level. At slow_cold, where the channel's THD is -97 dBc, that scatter put the model's HD2 near -91 dBc. Once the still levels ran in order the scatter fell to about 1 uV, but the two halves still differed in their second- and fourth-order terms by far more than the channel shows (model HD2 -102 against -121 dBc at slow_cold).

## Cause

With the input still, the gate is not quite still at the end of the track phase. It drifts by about 23 uV/ns at every level. Each ramp's slope came from the gate 2 and 1 ns before the edge, so the drift entered the slope and the extrapolated gate, as an error in the instant of 23 uV over the slope. That is a few picoseconds at mid-scale but over 50 ps where the full-scale sine is slow near its peaks, with opposite signs for rising and falling ramps.

The held value also remembers the input step at the start of its own track phase by some 10 uV. A still level after a ramp had a different step from one after another still level. In a staircase in one direction the p half always steps down while the n half always steps up, so the memory differs between the halves and reads as an even-order term in the differential output.

## Fix

Every gate is extrapolated to the edge, for the still levels as for the ramps, and each ramp's slope is taken less the drift of the still period just before it at the same level. The still levels run down and then back up, each half's transfer is fitted to both passes, and every ramp follows the still period at its own level and returns to that level after the edge, so the next step is as in the staircase. The two passes differ by up to 55 uV at slow_cold and 18 uV at typical, so the memory is not small against a -97 dBc third harmonic (about 5 uV), but it is the same for both halves once both directions are in the fit.

A term of the instant in the slope itself was tried as well, fitted from the part of the rising and falling ramps' shifts that is even in the slope. With rising ramps only on the way down and falling ramps only on the way up, that part also holds the two passes' memory, and at slow_cold it moved the model's THD 3.5 dB away from the channel's. The instant is therefore a function of the level alone.

The ramps have since given way to segments of the full-scale sine, and the instant is now one fit to both halves (see the design note on the model's THD at -6 dBFS). The still levels and their two passes are as above, and each sample's slope is taken less the drift that the still levels show at its level.
