# slow_cold THD and ngspice's compatibility mode

## What we saw

The THD deck of the channel at slow_cold reads -96.26 dBc in the sign-off run R3, but -90.55 dBc when the same deck (the very `run.sp` and `cells.spice` that R3 left) is run by hand with `ngspice -b`. A control run of the junction comparison had read -90.57 dBc there, and so the design note on the island junction took the slow_cold figure as unresolved to within 5.7 dB.

## Cause

signoff starts ngspice with its own `.spiceinit`, which sets `ngbehavior=hsa` and `num_threads=1`. The PDK's own ngspice init file sets the same mode, so that ngspice reads the "nf" and "W" of a multi-finger device as the models expect, and the input followers (nf=4), the output followers (nf=6) and the current sources (nf=2) are such devices. Run with signoff's file in its folder, the deck reads -96.258 dBc again, exactly as in R3. Without it, at ss and -40 C, the blocks come out slightly different. A static staircase of held levels shows where: the input followers' differential HD3 moves from -98 to -93.5 dBc, and the output followers' partial cancellation of the sampler's term then lands at -97.1 dBc with hsa against -90.5 dBc without. At typical the two modes agree within 0.05 dB on the staircase, and at fast_hot the hand-run staircase (-82.60 dBc) agrees with R3's THD (-82.56 dBc), because the sampler's term dominates there. A tighter reltol (1e-5) moved the hand-run figure by only 0.03 dB, so it is no resolution limit of the solver.

## What we do

The control's -90.57 dBc matches the hand-run figure, so it was most likely run outside signoff too. Both figures of the junction comparison at slow_cold (R3's -96.26 dBc and -98.02 dBc with the junction) went through signoff, so the 1.76 dB between them is a real move of this cancellation.

Every figure of the project comes from runs under signoff, hence in hsa mode, including the model bench's block runs. Runs by hand must copy signoff's `.spiceinit` into their folder first. The slow_cold THD is resolved. It is a cancellation between the sampler's and the output followers' third-order terms, and its depth follows the mode in which the PDK's models are read.
