# Gain trim correction pole

## What failed

The first sizing of the mirror DAC used units of W=1 L=12 (12 um2, about 1.4% current sigma) at a diode current of 28.5 uA a side. In the channel at typical, in track, the correction (half the difference of the differential response at codes 63 and 0, over its mean) fell to 0.707 of its low-frequency value at 8.7 MHz, and lagged by 37 degrees at 4.9 MHz. A time constant of about 18 ns leaves about 2% of a step in the correction 75 ns after the hold node moves, which is where the settle bench reads the first sample after a full-scale step. At the code ends the correction is about 18 mV, so that would be about 0.4 mV, the specification's settling limit, from the gain trim alone.

## Cause

The diode and its 63 copies share one gate node, and the diode's gm alone charges it. The pole is the unit's own transit frequency times D/(D + 63) for a diode of D units, about half of it here. For a fixed current sigma the unit's area goes with 1/Vov^2, so its transit frequency goes with the unit current times Vov. A long unit at a low overdrive and half a microamp is slow, about 2.9 pF of gate per side at 12 um2.

## Fix

The pair's current went from about 28 to 40 uA a side (tails of 4 pbias units), so the units run at 0.63 uA, and the units became W=0.6 L=10 (6 um2) at a higher overdrive. On 60 units at typical with mismatch (one run by hand in ngspice) the current sigma was 1.43% (1.33% for W=1 L=12 at the old current), and the gate-capacitance estimate of the pole went from 7.0 to 15.6 MHz. In the channel the correction pole is now 18.8 MHz with 19 degrees of lag at 4.9 MHz. The DAC now takes 40 uA from each output follower's 200 uA source, at every code. The settle bench at typical reads an acquisition error of 0.0047 mV at code 0 and 0.0117 mV at code 63 (`signoff sim signoff/hortrack.toml settle --corner typical --at gain=0`, and 63).

| Units | Diode current | Unit sigma (60 units) | Correction pole, channel | Lag at 4.9 MHz |
|---|---|---|---|---|
| W=1 L=12 | 28.5 uA | 1.33% | 8.7 MHz | 37 degrees |
| W=0.6 L=10 | 37.8 uA | 1.43% | 18.8 MHz | 19 degrees |

The figures are from scratch ngspice decks of the channel in track at typical (tt, 3.3 V, 27 C) with the sizes named. Going further costs either the follower's current or the diode's V_GS, and the diode's V_GS is what leaves the sense pair its margin at the fs_hot trough (see the note on the pair's headroom).

## Runs

The figures above are from hand-run ngspice decks and one `signoff sim` settle run, all on the circuits of the gain trim's first release (commit 5aa187a), with the leaf cells on their schematics. The settle run had the sampler core extracted, as signoff simulates it; the hand-run decks do not record which sampler netlist they used. The units later became W=0.72 L=8, which moves this pole up again (note on the tail and diode-load room).
