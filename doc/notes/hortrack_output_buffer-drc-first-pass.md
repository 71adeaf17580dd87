# Output buffer layout, first DRC pass

## What failed

The first drawn output buffer pair failed Magic's full DRC at the metal1 to metal3 stacks and at the ends of the metal3 links. The errors were found by running Magic's full rule set by hand on `build/layout/hortrack_output_buffer.mag` (`drc style drc(full)`, `drc check`, `drc listall why`) before the first signoff run, so the KLayout deck was not run on that version.

| Rule | Count | Where |
|---|---|---|
| via2.4a - via2.4 (metal2 around via2, 0.085 um in one direction) | 24 | the source_gate_n stack below the current sources, and the vdd spine's landing on the pfet well's tap ring |
| met3.4 (metal3 around via2) | 10 | both ends of every metal3 link in the enable logic, and the foot of the vdd spine |

## Cause

Magic's via2 area carries only its minimum metal2 and metal3 around the cut. Where a via2 sits on a metal2 track or strap, the track gives the extra metal2 along its length, but a stack that rises from a metal1 stub has no metal2 beyond its own via areas. The metal3 links were drawn to end exactly at the edge of their via2 areas.

## Fix

Each metal1 to metal3 stack now has a 0.5 um metal2 pad, and every metal3 link and the spine end at least 0.1 um beyond their via2 areas. Magic's full DRC was then clean. The first signoff run, `signoff run signoff/hortrack_output_buffer.toml --only drc,lvs,pex`, came after the rearrangement described in the design note on the unequal output loads, and it was clean in both decks, with LVS matched.
