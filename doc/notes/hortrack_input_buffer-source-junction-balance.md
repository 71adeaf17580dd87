# Input buffer pair, unequal current-source drains

## What failed

The first clean-clone run with the input buffer pair, the steering cell and the output buffer pair extracted (run R8, `.ci/run` of commit cfe13b9) met every row but one. `model_thd_level` read 4.10 dB at slow_cold against its 3 dB limit. At -6 dBFS and 2.97 MHz the transistor channel gave -110.3 dBc of THD and the model -114.4 dBc. The transistors' HD2 had come up from -134.6 dBc in run R7 to -110.9 dBc, while HD3 stayed near -119 dBc, so HD2 set the figure and the model missed it by 7.6 dB.

## Cause

We reran the transistor run of the model bench at slow_cold by hand (its own deck, the kit's compatibility mode, reltol 1e-5) with one thing changed at a time.

| Netlist | HD2 at -6 dBFS |
|---|---|
| as in R8, four cells extracted | -110.9 dBc |
| hold routes made equal (37 fF each) | -111.3 dBc |
| output buffer pair from its schematic | -111.4 dBc |
| steering cell from its schematic | -111.2 dBc |
| input buffer pair from its schematic | -114.6 dBc |
| input buffer pair extracted, its current sources' drain areas made equal by hand | -117.5 dBc |
| all three cells from their schematics | -115.1 dBc |

The input buffer's current sources were drawn as one strip of four fingers with gates p n n p, so the diffusions ran supply_p, vdd, supply_n, vdd, supply_p. supply_p had twice the drain junction of supply_n (29 against 14.5 um2) and 27 fF of wiring to vdd against 11 fF. supply_x sits one switch drop above the gate node and swings with the signal in track, so the two halves carried unequal non-linear junction charge, and the difference came out as HD2. The model fits each block with a static polynomial and one pole for each half, and has no term for a junction charged at the signal's rate, so it could not follow.

At slow_cold the channel's HD2 had cancelled to -134.6 dBc in R7. Any asymmetry shows there, and the schematic netlist of this release reads about -115 dBc as well, with the trims at their mid codes.

## Fix

The current sources are now two devices of two fingers, gates p n and n p, as in the output buffer pair, so each half has two outer drain strips of its own (29 um2 each). A vdd strap beside every drain strap evens the wiring, and supply_p and supply_n now extract within 0.03 fF of each other (50.3 fF). The hold-mode feedthrough on the extracted cell moved from -73.0 to -84.0 dB at typical (`signoff sim signoff/hortrack_input_buffer.toml hold --corner typical`, the other cells schematic). The hold routes stay unequal, since equal routes moved HD2 by 0.4 dB only.

With the redrawn cell the model bench at slow_cold (`signoff sim --out build/s6 signoff/hortrack.toml model --corner slow_cold --samples 0`, four cells extracted) reads HD2 at -6 dBFS of -133.9 dBc on the transistors and `model_thd_level` 0.20 dB.
