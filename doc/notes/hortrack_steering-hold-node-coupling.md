# Steering layout, coupling between the halves

## What failed

The first steering layout that passed DRC and LVS stacked the two turned steering pairs in the same orientation (rows gate, tail, hold from south to north in each), with both pull switches in one row below them and the hold clock on a metal2 line under that row. Its extraction, `signoff extract signoff/hortrack_steering.toml` (extracted layout), loaded the two halves differently and coupled them.

| Wiring capacitance | First layout | Now |
|---|---|---|
| gate_n to hold_p | 5.78 fF | 0.11 fF |
| hold_p to vss | 1.10 fF | 7.73 fF |
| hold_n to vss | 6.91 fF | 7.41 fF |
| hold to diode_n | 2.57 fF | 0.43 fF |
| gate_n to gate_p | 2.44 fF | 1.05 fF |

## Cause

The p pair's hold row lay 0.59 um from the n pair's gate row along the whole 64 um finger. In hold the gate node falls by about 2 V, so through 5.8 fF it would step hold_p by roughly 5.6 mV against the 2.06 pF of C_H, on one half only and by an amount that follows the n input. The n pair's hold row was the northernmost and ran beside the substrate ring, while the p pair's had no vss beside it. The hold clock line ran 0.55 um above the diode_n bus and nowhere near diode_p, so each hold edge kicked one diode only.

## Fix

The two halves now mirror about a substrate tap strip: pull_p, gate_p | gate_p, tail_p, hold_p | tap | hold_n, tail_n, gate_n | gate_n, pull_n from south to north. Each hold row has the tap beside it, and each gate row has only its own pull switch's drain. The hold and track gate contacts are tied at the west end to metal3 lines, so no clock line runs beside a diode bus. The cell grew by 2.4 um in height, from 5,666 to 5,871 um2 (signoff's area figure).

The first layout was not simulated. The present one reads -72.39 dBc of THD at typical extracted (`signoff sim --out build/h_steering/sim signoff/hortrack_steering.toml thd --corner typical`), against -72.34 dBc on the schematic with the same command and `--schematic`.
