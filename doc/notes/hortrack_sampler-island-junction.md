# Follower island junctions on the hold nodes

## What we checked

Each follower sits in its own p-well island inside the deep n-well, and the island is tied to its source, so the p-well to deep n-well junction loads the hold node. Magic extracts it as a linear 120 aF/um2, 18.8 fF a side for the two islands of 78.36 um2 and 36.22 um of perimeter. The PDK's pw2dn junction is larger and non-linear: about 53 fF a side at the 2.3 V of reverse bias that the hold node sees at typical. A larger capacitance on the hold node is charged by the follower alone, because the replica capacitors only cover C_H, and its voltage dependence could add distortion.

## What failed on the way

The PDK's diode itself can't be simulated in a transient. Its small-signal capacitance in ngspice is right (53.3 fF a side at typical, from an .ac run), but a 0.1 V step across it moves 160 fC, which is 1.6 pF, about 30 times too much. With area alone the ratio is about 18. Put on the hold nodes, it took THD at typical from -72.9 to -39.5 dBc. A B-source with `ddt()` of the junction charge also failed as a stand-in. With a linear charge that exactly cancels a negative capacitor, it still moved THD by 1.5 dB at typical, which is the error of `ddt()` itself.

## How it was run

The THD bench now carries the junction's depletion charge with the PDK's own parameters for pw2dn (cj from `sw_pw_dnw_cj`, mj, pb, cjsw, mjsw, php and their temperature terms). The charge drives a 1 pF capacitor on a separate node, and a current-controlled source mirrors that capacitor's current onto the hold node, so ngspice's own integrator handles the charge. A negative 18.8 fF capacitor takes Magic's linear term out, so the area is not counted twice. All of this is off unless `junction=1`, and `make junction` runs the comparison at every corner.

A linear control at typical, with the same elements holding a linear 18.8 fF charge that cancels the negative capacitor, read -72.917 dBc against -72.915 dBc without them. That control ran on an intermediate trial of the tail stack sizes, not on the final circuit.

## Result

THD on the extracted sampler, 4.9 MHz, 0.8 Vpp, no mismatch. The plain figures are from the sign-off run R3 (`signoff run signoff/hortrack.toml` on 2026-12-21, commit 5c50ea8), and the junction figures from `signoff sim signoff/hortrack.toml thd --corner CORNER --samples 0 --at junction=1` on the same commit.

| Corner | Extracted, linear term | With the pw2dn junction | Moved |
|---|---|---|---|
| typical | -72.76 dBc | -72.85 dBc | 0.08 dB |
| slow_cold | -96.26 dBc | -98.02 dBc | 1.76 dB |
| fast_hot | -82.56 dBc | -82.50 dBc | 0.07 dB |
| fs_hot | -75.93 dBc | -75.98 dBc | 0.06 dB |

At slow_cold the channel's third harmonic is a cancellation between blocks, and at -96 dBc the figure no longer resolves 1 dB. The linear control there read -90.57 dBc, 5.7 dB away from the plain run, although it describes the same circuit. The 1.76 dB move at slow_cold is inside that spread, and it lowers the distortion. At the three corners where THD is resolved to better than 0.01 dB, the junction moves it by less than 0.1 dB.

## What we do

The top cell carries no junction model. The PDK's diode would misstate every transient, and the working stand-in is made of controlled sources, which have no place in the macro's netlist. The comparison stays in the THD bench, off by default, so it can be run again whenever the islands change.

## Later finding

The spread at slow_cold is not a resolution limit. The plain deck reads -90.55 dBc when ngspice runs it without signoff's `ngbehavior=hsa` and exactly R3's -96.26 dBc with it, and the control's -90.57 dBc matches the first. Both junction figures went through signoff, so the 1.76 dB move at slow_cold is real, and it lowers the distortion. The design note on ngspice's compatibility mode has the runs.
