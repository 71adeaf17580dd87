# Held gain below the track gain

## What failed

At typical the track-mode gain from source to hold nodes is 0.982, but the held differential value is only 0.908 of the input. A static staircase of nine held levels gives HD3 near -72 dBc for the held value against -99 dBc in track.

## Cause

After the hold edge the gate node falls from about 2 V to vss. The follower's gate capacitance couples part of that fall onto C_H. The fall is the held value plus a constant, so most of the loss is a gain error, and the voltage dependence of the gate capacitance near flat band adds the third-order term.

## Fix

A large nfet clamp from vdd, gate on the hold node and source on the gate node, was tried in the testbench to stop the gate at a fixed distance under the held value. It made HD3 worse (-64 dBc) and raised the hold current, so it was dropped. The first cut keeps the gate pulled to vss. The THD bench must confirm the -60 dBc row, and the channel gain is taken from the held value, not from the track-mode gain.

The figures in this note come from the block's own testbench on the schematic, run by hand in ngspice with the PDK's tt, ss and ff sections (nominal resistors and capacitors), not from the sign-off benches.
