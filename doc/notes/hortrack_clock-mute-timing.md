# mute and mute_b skew

## What failed

In the first cut, `mute_b` came from one inverter after the mute logic and `mute` from a further inverter driven by `mute_b`. With two input buffer gates (pfet W=20 L=0.5) and 40 fF of wire on each net, `mute` trailed `mute_b` by about 0.45 ns. At slow_cold, `mute_b` fell 0.69 ns after the hold edge, below the 0.7 ns floor, while `mute` rose at 1.17 ns. At the track edge, `mute` fell about 1.2 ns after `track` rose, because the mute logic waited for `hold` to turn off.

## Cause

The second driver saw the full load of the first net on its input, so each net had a different delay. The release path ran through the whole make-before-break sequence of the hold driver.

## Fix

Both outputs are now driven from one lightly loaded node through their own pre-driver and driver (n 4 um, p 8 um), two stages for `mute` and three for `mute_b`. The RC delay resistor was lengthened from 20 to 30 um (W=0.69), and the track request was added as a third input of the NAND that detects a settled hold, so the mute drops as soon as track is requested.

| Corner | mute rise after hold edge | mute_b fall after hold edge | mute fall before track crosses half |
|---|---|---|---|
| typical | 1.08 ns | 1.15 ns | 0.30 ns |
| slow_cold | 1.06 ns | 1.12 ns | 0.34 ns |
| fast_hot | 1.10 ns | 1.18 ns | 0.28 ns |

The hold edge is taken where `hold` crosses half of `clock_high`, and the mute nets where they cross half of vdd.

The clock cell was later rebuilt for a faster sampling edge (see the note on the slow sampling edge), and its mute now comes from a NAND of the track request and a delayed hold request. The table above belongs to the first cell.

The figures in this note come from the block's own testbench on the schematic, run by hand in ngspice with the PDK's tt, ss and ff sections (nominal resistors and capacitors), not from the sign-off benches.
