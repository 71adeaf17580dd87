# Input buffer layout, first DRC pass

## What failed

The first drawn input buffer pair failed Magic's full DRC with 148 errors in three places. They were found by running Magic's full rule set by hand on `build/layout/hortrack_input_buffer.gds` (`drc style drc(full)`, `drc check`, `drc listall why`) before the first signoff run, so the KLayout deck was not run on that version.

| Rule | Count | Where |
|---|---|---|
| met2.5 - met2.4 (metal2 around via1, 0.085 um on two opposite sides) | 92 | the gate stubs of every follower, the pbias and mute stubs, and both ends of every via1 strap on the mute switches |
| via.5a - via.4a (metal1 around via1, the same rule) | 56 | the switch straps' ends, and the vdd tie on the current source strip's left guard column |

## Cause

The gate, pbias and mute stubs were 0.3 um of metal2 starting at the edge of a 0.3 um via1, so the cut had only 0.075 um of metal2 on every side. Magic fills a via1 strap with cuts at a 0.32 um pitch, centred in the strap. The switches' 19.8 um straps left their end cuts 0.065 um from the strap's ends, and across the 0.26 um strap there is only 0.055 um. The followers' 39.8 um and the current sources' 49.7 um straps happened to leave 0.145 and 0.135 um. The guard ring's metal1 column is 0.23 um wide, so a via1 on it had no metal1 beyond its own area.

## Fix

Every stub now starts 0.05 um beyond its via1, the switch straps are 19.7 um long (end cuts 0.175 um in), and every metal1-to-metal3 stack sits on a 0.3 by 0.5 um metal1 pad. The next run, `signoff run signoff/hortrack_input_buffer.toml --only drc,lvs,pex`, was clean in both decks, and LVS matched.
