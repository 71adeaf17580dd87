# Gain trim switches at the fs_hot trough

## What failed

With the steering pfets' bodies on vdd, as in the offset trim DAC, bit 5's copy node fell to 0.28 V at fs_hot (fs, 3.6 V, 85 C) at code 63 with the output at its 1.50 V trough. Its 32 units were in triode, so the copy no longer followed the diode, and the correction clipped on that half-wave.

## Cause

The offset trim's switches pass current from a source near vdd. These switches sink into the outputs, whose trough at fs_hot is 1.5 V. With the body on 3.6 V the switch sees 2.1 V of back bias, its threshold rises past 1.3 V, and a gate at vss leaves it a few tens of millivolts of overdrive for about 25 uA.

## Fix

Each switch has its body on the output it connects to, where its source sits, and the switch widths go with the bit's current (W=8 for bit 5 down to 0.5 for bits 1 and 0, L=0.5). At the same point the bit 5 copy node now sits at 1.40 V, 0.1 V under the output, and the smallest unit margin over codes 0 and 63 and both peaks at slow_cold, fs_hot and sf_cold is at fs_hot. The n-wells add their junction capacitance to `outp` and `outn`, which the 2 pF loads swamp.

## Runs

The node voltages are from operating points of the channel in track at fs_hot, run by hand in ngspice on the circuits of the gain trim's first release (commit 5aa187a), with the leaf cells on their schematics. The note does not record which sampler netlist those hand runs used.
