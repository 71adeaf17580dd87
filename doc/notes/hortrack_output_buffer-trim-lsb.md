# Output follower gm and the trim LSB

## What failed

The trim LSB at the output came out at 0.54 mV with a range of +/-17.0 mV at typical, against an aim of about 0.63 mV and +/-20 mV. At slow_cold it is 0.58 mV and +/-18.1 mV, at fast_hot 0.53 mV and +/-16.7 mV.

## Cause

The output follower is W=120 L=0.5, the shortest and widest pfet that fits the 60 um2 offset budget, because it gives the lowest V_SG. That is what keeps the 200 uA current source saturated at the top of the swing at slow_cold, with 179 mV of margin. Its effective gm (the slope of the output against injected current) is 2.29 mS at typical instead of the planned 2 mS, so the correction per DAC unit is smaller.

## Fix

Not fixed in this cut, because the headroom at slow_cold comes first. Two options keep the headroom. A trim unit about 15% larger (0.72 uA at typical, set by the resistor of the trim reference) restores the LSB and the range. Alternatively the range of +/-17 mV covers 4.3 sigma of the planned 4 mV untrimmed offset, which can be checked against the mismatch runs before anything changes.

Later fixed in the bias cell: the DAC unit is now about 0.9 uA at 27 C, 1.44 times the first one, which gives about 0.85 mV per code input-referred and a half range near 27 mV (see the note on the trim unit drift).

The figures in this note come from the block's own testbench on the schematic, run by hand in ngspice with the PDK's tt, ss and ff sections (nominal resistors and capacitors), not from the sign-off benches.
