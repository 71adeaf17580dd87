# Trim bench gain read twice too high

## What failed

The first mismatch run of the trim bench printed untrimmed offsets with a sigma of 2.8 mV and residuals up to 0.72 mV, against 5.4 mV and 0.79 mV once mended. The step per code came out at 0.31 mV input-referred, half of what the output follower's gm and the DAC current predict.

## Cause

The offset deck measures the channel gain from two held values, with the differential input at +0.2 V and then at -0.2 V. The script divided their difference by 0.2 V instead of the 0.4 V step, so the gain read 1.75 instead of 0.875 and every input-referred offset came out at half its value. The trim range ratio was not affected, because the range and the offset were both halved.

## Fix

The gain is now its own procedure, the held difference over twice the swing, with a test case of known answer (`gain-1`) and one that checks the source levels of the gain pair in the deck (`deck-3`). The trim rows were run again.
