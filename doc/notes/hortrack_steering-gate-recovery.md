# Gate node recovery after hold

## What failed

The plan gives the gate node 3 ns to recover at the start of track. In the channel testbench (ideal 100 uA stand-in for the input buffer) the follower conducts again 4.2 to 5.6 ns after the track edge, and the gate node is within 50 mV of its track level only after 6.4 to 8.7 ns. The slowest case is slow_cold. While the follower is still off the tail keeps drawing its 240 uA from C_H, so the hold node dips to about 0.21 V before the follower catches it. For that short time the tail and the track-side device are out of saturation.

## Cause

In hold the tail and the pull-down take the gate node to vss. The gate then has to climb about 2 V (held value plus the follower's 1.03 V V_GS) on 100 uA. The gate node carries about 0.35 pF, most of it the follower's gate over its 67 um2 channel, which sits near accumulation against its source, and the input pfet's gate area, which is in accumulation while its source is below the pin.

## Fix

None is applied in the first cut, because the settling row still closes with a wide margin. The held value 25 ns after the hold edge is within 1 uV of its long-track value after a full-scale step at every corner. A gate level tied to the held value does not shorten the climb, because the gate must still end about 1 V under the held value. With the input buffer cell in place (200 uA as drawn) the follower V_GS is within 20 mV of its track value 5.5 to 6.9 ns after the track edge at typical.

The figures in this note come from the block's own testbench on the schematic, run by hand in ngspice with the PDK's tt, ss and ff sections (nominal resistors and capacitors), not from the sign-off benches.
