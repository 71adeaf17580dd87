# Extracted capacitance of the sampler core

## What we found

Magic's C-only extraction of the drawn core gives 601 fF of wiring capacitance in all (`signoff run signoff/hortrack_sampler.toml --only drc,lvs,pex`, extracted layout). The largest terms are on the hold nodes and across the replica capacitors.

| Net pair | Extracted | Of which the MIM top plate |
|---|---|---|
| hold_p to vss | 142.8 fF | 94.1 fF (8 units) |
| hold_n to vss | 140.4 fF | 94.1 fF (8 units) |
| pin_p to diode_n | 25.9 fF | 23.5 fF (2 units) |
| pin_n to diode_p | 24.0 fF | 23.5 fF (2 units) |
| hold_p to vdd | 33.8 fF | none, 18.8 fF is the two p-well islands |
| hold_n to vdd | 33.5 fF | none, 18.8 fF is the two p-well islands |

## Cause

Magic counts the metal4 top plate of every cap_mim_m3_1 unit as metal4 over metal3, on top of the device itself. A single 11.2 um unit extracted alone in Magic (`extract all`, `ext2spice cthresh 0`) gives the 259 fF device and a parallel 11.76 fF, which is 4.5% more. The capm layer lies between the two metals and carries the top plate's potential, so this term does not exist on silicon. It lands on C_H and C_R in the same proportion, so the ratio of C_R to C_H that the replica feedforward needs is unchanged, and the extracted netlist reads about 4.5% more hold capacitance than the layout has. The rest of the hold nodes' load to vss (about 48 fF a side) is the metal4 straps and channel lines over the vss sheet.

Magic extracts each island's p-well to deep n-well junction as a linear 120 aF/um2 onto the island's node, which is the hold node of its half. Each island is 7.15 um by 10.96 um (78.36 um2, 36.22 um of perimeter), so that is 9.40 fF per island and 18.8 fF per half to vdd. The kit's pw2dn junction at the tt multipliers, with its area and sidewall terms each graded, is 43.0 fF per island at zero bias and 27.2 to 25.8 fF at 2.0 to 2.5 V of reverse bias (vdd less the hold level). The extraction under-reads it by nearly three times and misses its dependence on the held voltage.

## What we do

Nothing is changed in the layout for the top-plate term, because the bandwidth row is met on the extracted core with it included (92.8 MHz at slow_cold against 60 MHz, `signoff run signoff/hortrack_sampler.toml`, with the other blocks still schematic). The pw2dn junction needs the THD run with the kit's diode at the drawn island area and perimeter, which has not been run yet.
