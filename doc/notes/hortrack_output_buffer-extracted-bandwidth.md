# Track-mode bandwidth with the output buffer pair extracted

## What moved

The bandwidth row falls by about 5% when the drawn output buffer pair replaces its schematic. The other blocks stay schematic in both runs, and the row's limit is 60 MHz.

| Corner | Schematic, nf = 6 followers | Schematic, as drawn | Extracted layout |
|---|---|---|---|
| typical | 99.66 MHz | 99.07 MHz | 93.97 MHz |
| slow_cold | 77.09 MHz | 76.61 MHz | 72.62 MHz |

The extracted figures come from `signoff sim signoff/hortrack_output_buffer.toml track --corner typical` (and `--corner slow_cold`), and the schematic figures from the same command with `--schematic`. The first column is the schematic before its followers' nf, ad, as, pd and ps were changed to the drawn fingers, run the same way on a scratch copy of its netlist.

## Cause

The followers drive 2 pF a side, and the drawn cell adds about 240 fF of wiring to each output (`signoff run signoff/hortrack_output_buffer.toml --only drc,lvs,pex`, 610.6 fF in the whole cell).

| Extracted term | out_p | out_n |
|---|---|---|
| to vss | 133.6 fF | 124.8 fF |
| to vdd | 59.9 fF | 50.9 fF |
| to the other output | 34.7 fF | 34.7 fF |
| to its source_gate net | 10.4 fF | 10.1 fF |
| to its input | 5.4 fF | 5.9 fF |
| total | 249.3 fF | 230.7 fF |

The term to vss includes Magic's linear 120 aF/um2 for the two follower n-wells on each output (46.3 fF a side). The rest is the metal2 straps beside the supply straps and over the device lines, the metal3 output columns, and the metal1 lines of the followers and current sources. Giving the schematic the drawn fingers and diffusion moved it by only 0.6% (the first two columns).

## What Magic leaves out

Magic extracts an n-well only as that linear area term. The kit's junction model, `sky130_fd_pr__model__parasitic__diode_pd2nw`, is larger, and its 0.58 fF/um of sidewall dominates on these long, narrow wells. With that diode added to a scratch copy of the schematic netlist at the drawn area and edge (385.8 um2 and 262.8 um a side, from out_x to vss), the schematic read 96.91 MHz at typical and 74.78 MHz at slow_cold, 2.2% and 2.4% below the as-drawn schematic. Since the extraction already carries 46.3 fF a side of the well, the part that it misses should cost the extracted figure less than that. We estimate about 71 MHz at slow_cold, which has not been simulated.

## What we do

Nothing is changed, because the row is met at both corners with more than 10 MHz to spare, and every term above loads both outputs alike within 19 fF. The extracted cell replaces the schematic in the bandwidth row.
