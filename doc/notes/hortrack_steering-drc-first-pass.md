# Steering layout, first DRC passes

## What failed

The steering cell was checked while it was drawn with Magic's full rule set, run by hand on `build/layout/hortrack_steering.gds` (`drc style drc(full)`, `drc check`, `drc listall why`, as signoff runs it). The KLayout deck was not run on these versions.

The first draft drew the ten W=100 devices of the common-centroid row as one diffusion of 20 fingers of W=50, before the substrate ring and the rest of the cell were in. It gave 30 LU.2 markers ("N-diff distance to P-tap must be < 15.0um") on the source and drain strips in the middle of the row.

The first complete script gave 366 errors.

| Rule | Count | Where |
|---|---|---|
| via.5a - via.4a (metal1 around via1, 0.03 um beyond the via on two opposite sides) | 330 | every single via1 on a generator's metal1: gate contacts of the row, the mirrors and the turned devices, the rows of the turned steering pairs and pull switches, the ends of drain strips |
| met2.5 - met2.4 (metal2 around via1, the same rule) | 28 | the gate stubs of the turned devices and the metal2 from the enable pull on diode_p |
| met1.2 (metal1 spacing, 0.14 um) | 8 | the gate-to-drain tie of both pull diodes, beside their source strips |

## Cause

The row's fingers are 50 um long. A tap ring around the cell leaves the middle of every finger about 25 um from the ring above and below it, and the middle of the row more than 20 um from the rings at its sides, so no ring alone can meet LU.2.

The kit's generators draw every source, drain and gate contact line 0.23 um wide, narrower than Magic's 0.26 um via1. A long via1 strap along such a line passes, but a lone via1 has no metal1 beyond it on either pair of sides. The metal2 stubs ended at the edge of their via1. The pull diodes' gate contact was tied to the drain by a metal1 bar that started at the top of the diffusion, 0.05 um from the top of the source strip.

## Fix

The row is now two diffusions of ten fingers, mirrored about a substrate tap strip in its middle, and every diode finger has a dummy beyond its break (four dummies in all). Tap strips also run east of the row and east of the mirrors. The finger order keeps every device's two fingers mirrored about the middle, so the centroids are still exact.

Every lone via1 is drawn with a 0.32 by 0.26 um metal1 patch along its line (`via1_on` in the script), the metal2 stubs run 0.03 um past their via1, and the pull diodes' tie sits at the gate contact's height with a short drop onto the drain strip. The next run, `signoff run signoff/hortrack_steering.toml --only drc,lvs,pex --out build/h_steering/run -j 2`, was clean in both decks, and LVS matched.
