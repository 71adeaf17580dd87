# Gain trim sense pair headroom

## What failed

The first sense pair (W=12 L=1, body on its source, tails of 4 pbias units) was worked at the signal peaks in track, inputs at 0.9 +/- 0.2 V, codes 0 and 63. At sf_cold (sf, 3.0 V, -40 C, passives high) its tail was 0.004 V into triode at the p peak, and at fs_hot (fs, 3.6 V, 85 C, passives low) the pair itself was 0.086 V into triode at the trough.

## Cause

The pair's margin at the trough is the hold node plus the pair's threshold less the diode load's V_GS. Its overdrive drops out, because the source rises with V_SG and the saturation voltage with it. At fs_hot the hold trough is 0.55 V and the fast nfet diodes sit near 1.5 V, so a wider pair does not help there. Widening it to W=24 and W=36 at L=1 with the body on the source made the fs_hot margin worse (-0.148 and -0.169 V), while it helped the tail at sf_cold. The tail's margin at sf_cold is the supply less the hold peak (1.41 V) and the pair's V_SG, so it wants the pair's threshold low.

## Fix

The pair's body went to vdd, and the pair became W=24 L=0.5 (nf=4). The body effect lifts the pair's threshold by the source-to-well voltage, which is large at 3.6 V with a low hold node and small at 3.0 V with a high one. The threshold therefore rises where the trough needs it and stays low where the tail needs it. The short, wide pair keeps V_SG low for the tail at sf_cold and keeps its gate area at 12 um2.

| Pair | Body | Tail at sf_cold | Pair at fs_hot |
|---|---|---|---|
| W=12 L=1 | source | -0.004 V | -0.086 V |
| W=24 L=1 | source | 0.050 V | -0.148 V |
| W=24 L=0.5 | source | 0.181 V | -0.204 V |
| W=12 L=1 | vdd | -0.060 V | 0.171 V |
| W=24 L=1 | vdd | -0.022 V | 0.150 V |
| W=24 L=0.5 (chosen) | vdd | 0.090 V | 0.058 V |
| W=32 L=0.5 | vdd | 0.098 V | 0.061 V |

The margins are V_DS over Vdsat, the worst of codes 0 and 63 and both signal peaks, from an operating point of the channel in track at each corner, run by hand in ngspice with the schematic netlists and the extracted sampler. With the degeneration at W=1 L=88 the range of the track-mode DC gain at typical is +/-2.45%.

## Runs

These margins were read in track only, at three corners, on the circuits of the gain trim's first release (commit 5aa187a). Read again at the held levels and at two more crossings, the pair and the tails needed more room, which the note on the tail and diode-load room gives.
