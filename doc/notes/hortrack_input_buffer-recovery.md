# Input buffer recovery after hold

## What failed

With the planned 100 uA current source, the gate node took too long to climb back from the 0.5 V hold level when `mute` fell. It came within 10 mV of its track level 6.2 ns after the edge at typical and 8.4 ns at slow_cold, against 5 ns.

## Cause

The climb is a slew. The gate node carries about 0.34 pF while the input pfet is still off: the sampler's two followers (W=33.5 L=1, whose sources sit on C_H), the input pfet's own gate-to-body capacitance (its body is on `out`), the steering drain and about 50 fF of wire. The current source gives 100 uA at typical and only 71 uA at slow_cold, because the constant-gm bias scales it down, and the node has to move by about 1.5 V.

## Fix

The current source is now 20 pbias units (W=100 L=2, 200 uA at typical). The gate node then settles within 10 mV in 3.7 ns at typical, 4.8 ns at slow_cold and 3.1 ns at fast_hot. The cost is 100 uA more per half from the supply, and a gate node about 60 mV higher (2.01 V at typical), which is still under the planned 2.05 V because the input pfet is short and wide.

If the steering block pulls the gate node all the way to vss in hold, the same cell needs 4.9 ns at typical, 6.4 ns at slow_cold and 4.1 ns at fast_hot to come within 10 mV. A hold level near 0.5 V, as planned, keeps slow_cold under 5 ns, because the time scales with the distance the node falls in hold.

The figures in this note come from the block's own testbench on the schematic, run by hand in ngspice with the PDK's tt, ss and ff sections (nominal resistors and capacitors), not from the sign-off benches.
