# Output buffer layout, unequal loads on the two outputs

## What failed

The first drawn output buffer pair was clean in Magic's full DRC, but its extraction (`signoff extract signoff/hortrack_output_buffer.toml`, extracted layout) loaded out_p much more than out_n.

| Term on the output | out_p | out_n |
|---|---|---|
| Extracted wiring, all nets | 246.4 fF | 194.3 fF |
| of which to the other output | 56.0 fF | 56.0 fF |
| Current source drain diffusion | 29.0 um2 | 14.5 um2 |
| Follower n-well perimeter | 262.8 um | 133.0 um |

That draft placed the followers p n n p in three n-wells: one well for each p finger, and one shared well for both n fingers, drawn as a single nf = 2 device. The current sources were one nf = 4 device with gates p n n p.

## Cause

Each follower's n-well sits on its own output, so the well's junction to the substrate loads that output. Two p wells have twice the edge of one n well that holds both n fingers. Magic extracts a well only as a linear 120 aF/um2 on its area, but the kit's n-well junction (`sky130_fd_pr__model__parasitic__diode_pd2nw`) has 0.58 fF/um of sidewall at zero bias, so the extra 130 um of edge on out_p is about 50 fF at the 2 V or so that the wells see. In an nf = 4 current source with gates p n n p, the two outer drain strips are out_p and the shared middle one is out_n, so out_p had twice the drain junction. The metal2 straps alternated out_p, out_n and supply, so every out_p strap ran 0.5 um from an out_n strap, and in a differential signal that coupling counts twice.

## Fix

Every follower finger now has an n-well of its own, four wells of the same size 2 um apart, mirrored about the middle of the row. The current sources are two nf = 2 devices in one vdd well, gates p n and n p, whose guard rings overlap in the middle, so every finger has a drain strip of its own at the outside of its device. The straps now run supply, out_p, supply, out_n. The next extraction (same command) read 249.3 fF on out_p and 230.7 fF on out_n, 34.7 fF of it between them, with 29.0 um2 of drain and 262.8 um of well edge on each. The cell is only 0.55 um wider, because the output columns now run over the current sources instead of beside them. The remaining 19 fF has not been broken down. The out_p straps are 7.4 um longer than the out_n straps, because the p fingers are the outer ones, and the out_p exit runs further to the east edge.
