# Replica current delayed by the diode-node filter

## What failed

A full-scale input step 1 ns after the rising edge of `clk`, at the start of the track phase, missed the settling row. At slow_cold the sample taken at the next hold edge, read 25 ns after it, lay 0.689 mV (rising) and 0.688 mV (falling) from the held value after a long stay, against 0.4 mV. It read 0.871 mV at sf_cold and 0.199 mV at typical. The same step 1 ns after a hold edge read 0.010 mV at slow_cold.

Bench settle stepped the input only 1 ns after a hold edge. The pins then settle while the follower is off, no replica current flows in track, and the slow part of the tail's response never shows. When the 3 pF filters went onto the diode nodes (design note on the noise margin of the tail stack), settling was read only with that step.

## Cause

C_R feeds the hold capacitor's charging current into the tail's diode node, and the tail mirrors it four times. The 3 pF MIM filter on each diode node put a pole of about 9 ns into that path at slow_cold. A step at the start of track then left the tail giving up C_H's current late, and the follower carried the difference as a gate-source error that decayed with the filter's time constant and was still running at the hold edge, about 49 ns later. The error has the sign of the step and grows when the step comes later in the track phase.

A diode-node filter can't tell the diode's noise from C_R's current, because both are currents into the same node and reach the tail through the same pole. Any filter there delays the replica by as much as it narrows the noise.

## What was tried

Each variant changed only the two filter capacitors in the netlist of the R9 extraction (the wiring of the drawn cell kept), and ran the settle bench with its new steps at slow_cold and sf_cold, the noise bench at fast_hot and 85 C, and the track bench, with `ngspice` on the decks that `signoff sim signoff/hortrack.toml BENCH --corner CORNER` wrote.

| Filter on each diode node | Settling, step in track, slow_cold | Same, sf_cold | Noise, fast_hot 85 C | Replica ratio slow_cold, sf_cold, fs_hot | Bandwidth slow_cold, sf_cold |
|---|---|---|---|---|---|
| 3 pF (as drawn) | 0.689 mV | 0.871 mV | 169.96 uV | 3.43, 3.46, 3.47 | 68.7, 66.0 MHz |
| 1 pF | 0.106 mV | 0.138 mV | 175.78 uV | 4.56, 4.93, 3.39 | 73.2, 70.5 MHz |
| 0.5 pF | 0.046 mV | 0.059 mV | 177.91 uV | not run | not run |
| 0.25 pF | 0.028 mV | 0.036 mV | 179.08 uV | not run | not run |
| none | 0.016 mV | 0.020 mV | 180.32 uV | 5.29, 6.07, 3.31 | 76.8, 74.2 MHz |

With `clk` high for 40% of each period (39.8 ns), the step at the start of track read 0.703 mV at typical with the 3 pF filters, and 0.018 mV at typical and 0.119 mV at slow_cold without them. Those decks moved every read point with the hold edge.

The filter buys about 10 uV of noise at fast_hot, and every size that keeps a visible tail at the hold edge also leaves the settling row at the mercy of the track time. None was kept.

## Fix

The steering cell has no capacitor on its diode nodes, in the schematic and in the layout, where the two MIM units sat over the tail row. The cell keeps its outline. Bench settle now also steps the input 1 ns after two rising edges of `clk`, in both directions, and the settling row takes the worst of all four steps.

With the cell drawn and extracted again (`signoff sim signoff/hortrack.toml settle track --corner CORNER` and `noise --at temp=85` at each corner), the step at the start of track reads 0.014 mV at worst (sf_cold), and the settling row's worst is the step 1 ns into the hold, 0.055 mV at fs_hot. The bandwidth rises at every corner (74.7 MHz at sf_cold, from 66.0), and the replica ratio rises at typical and the cold corners and falls a little at the hot ones, to 3.29 at fs_hot (from 3.47) against its 3. The noise reads 181.24 uV at fast_hot and 85 C, within the specification's 200 uV, and misses the project's stretch row of 180 uV by 1.24 uV.

Without the filters the model bench missed `model_thd` at sf_cold and slow_cold and `model_thd_level` at slow_cold, until the model's kept gate took a lag along its curvature and a term in its slope's square, fitted on the model's own gate (design note on the model's THD at the cold corners).

With `clk` high for 40% of each period on the redrawn cell (run D1: the decks that `signoff sim signoff/hortrack.toml settle --corner CORNER` wrote, with the clock's high time 39.8 ns and every step and read point moved with the hold edge, run by hand in ngspice at the five corners), the step 1 ns after the hold edge, which must then settle in the shorter track phase, reads 0.60 mV at sf_cold and 0.108 mV at slow_cold. The settling row is met with a track phase of half the period, and missed at 40%.

Cost, from hand runs of the typical decks of the final clean-clone run, one after another on this machine (one ngspice thread each): the settle deck with its two steps in track took 28.4 s of CPU against 29.5 s without them (3.4 against 3.3 us), and 28.2 s without them and with the filters put back in the extracted netlist (the release before); the THD deck took 114.2 s against 115.6 s with the filters. No bench got slower. The crossed corners' channel, track and THD runs were repeated on the redrawn cell (run X4 in the datasheet) and met every row, the replica ratio at 3.115 at worst (fs_lowv_hot_rclow).
