# Model offset counted twice

## What failed

The model read about 1.1 mV high at every trim code at typical (+2.18 mV at code 32 against +1.08 mV on the transistors), and its trim procedure chose code 30 where the transistors' best was 31. No row caught it: `model_trim_procedure` compares the model with itself, and the model's testbench computed its expected outputs with the same formula as the model.

## Cause

The output followers were fitted with the trim DAC at code 32, so their polynomials already held the DAC's output at that code. `trim_offset` was the DAC's whole differential output at code 0, and the model added `trim_offset` plus the bit weights on top of the fitted outputs, so the channel's own output offset (0.956 mV a side at typical) entered twice.

## Fix

`trim_offset` is now the output at code 0 less the output at the code of the fit, as `gain_mid` already was for the gain trim. The testbench checks that the output at the fit codes is the output terms alone, which fails the old parameter file (1.912 mV against 0.956 mV). A project row, `model_offset`, holds the model's input-referred offset against the transistors' at trim codes 0, 32 and 63 at every corner within 0.25 mV.

With the double count gone the model still read 0.41 mV off at typical and 0.43 to 0.58 mV at the cold corners, for three more reasons, each found in model bench runs at one corner:

- In the clocked channel `pbias` sits about 3 mV under its DC level during hold, and it sets the output followers' gm, so the trim span from the DC back run was 1.1% too wide.
- The held pedestal moves with the trim code (0.2 mV between codes 0 and 32 at sf_cold), which a back run driven by ideal hold sources cannot see.
- The lower bits' steps shrink toward mid-scale and grow above it, so steps taken from code 0 alone put the model 0.14 mV high at codes 31 and 63.

The trim weights therefore come from a clocked run of the whole channel with the input shorted, timed like the offset benches, and each lower bit's weight is the mean of its step from code 0 and from code 32. The transistors' own first reading after the offset deck's gain pair remembers the input step by 0.155 mV at sf_cold, a memory the model does not have, so the model bench reads the first code twice and drops the first reading. Holding `pbias` at its hold level in the DC back run instead also closed the gap but made the cold corners' THD agreement worse (sf_cold 2.59 to 3.25 dB), so it was not kept.

In M3 and R7 (schematic netlists, sampler core extracted) the model's offset is within 0.089 mV of the transistors' at every corner and code, 0.024 mV at typical.
