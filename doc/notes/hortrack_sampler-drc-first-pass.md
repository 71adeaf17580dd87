# Sampler layout, first DRC pass

## What failed

The first drawn core matched its schematic in LVS but failed DRC in three places. The run was `signoff run signoff/hortrack_sampler.toml --only drc,lvs,pex` on the drawn layout.

| Rule | Deck | Count | Where |
|---|---|---|---|
| met3.3d, m3.3cd (metal3 wider than 3 um to other metal3, 0.4 um) | Magic, KLayout | 460, 3 | the vss sheet around the C_R bottom plates |
| met3.6, m3.6 (metal3 area, 0.24 um2) | Magic, KLayout | 6, 2 | via2 landing pads of the n-well ring at both ends of the vdd bus |
| via.5a - via.4a (metal1 around via1) | Magic | 96 | via1 tying each island's p-tap to a source line |

## Cause

The vss bottom plates are one metal3 sheet, and the hole cut for the C_R column left 0.3 um to the C_R plates. That is enough for ordinary metal3, but the sheet is wide metal and needs 0.4 um. The vdd bus stopped short of the outermost n-well ring vias, so their metal3 stood alone. The tap vias sat on the guard ring's mcon row, and Magic did not see the via1's own metal1 there as enclosure.

## Fix

The hole is now 0.5 um from the C_R plates at the sides, and its edge stays at least 1.34 um (capm.11) from every C_R capacitor. The vdd bus runs over every n-well ring via. Each tap via moved 0.4 um below the mcon row onto a short metal1 stub from the ring. The next run was clean in both decks, and LVS was unchanged.

The planted fault's own strap (the island tap wired to the substrate ring) first failed m2.5 and met2.5, because a 0.3 um metal2 strap left the via1 0.075 um of metal2. The strap is 0.4 um wide, so the faulted copy fails LVS alone.
