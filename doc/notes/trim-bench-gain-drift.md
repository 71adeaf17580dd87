# Held gain drift after a gain trim at 27 C

## What failed

The first trim bench runs with the gain procedure (`signoff sim signoff/hortrack.toml trim --corner typical --samples 2`, gain trim cell in the top cell, sampler extracted) trimmed both samples to code 30 with a residual of 0.005 and 0.018 % at 27 C. At the same codes the held gain then read 0.26 and 0.28 % above G0 at -40 C and 0.095 % below it at 85 C. The stretch row `gain_drift` allows 0.1 %.

| Sample | Gain code | Error at 27 C | Error at -40 C | Error at 85 C |
|---|---|---|---|---|
| 1 | 30 | 0.005 % | +0.259 % | -0.096 % |
| 2 | 30 | 0.018 % | +0.282 % | -0.095 % |

## Cause

The drift is the channel's own, not the gain trim's. At code 30 the gain trim's correction is only about 0.1 % of the gain, so even a 3 % drift of the correction would add 0.003 %. The offset runs of the same two seeds from before the gain trim cell was placed in the top cell give the same shape. Their gain, from the +/-0.2 V differential pair, read 0.8766 at 27 C, 0.8791 and 0.8792 at -40 C (+0.28 and +0.29 %) and 0.8757 at 85 C (-0.10 %). Which of the followers and the hold edge carries most of it has not been run. At codes far from mid-scale the correction's own drift adds to this (see the note on the gain trim correction drift over temperature).

## Fix

Not fixed. A trim at one temperature cannot take out a drift of the channel itself. Meeting the row needs a term in the channel with the opposite drift, about -0.28 % from 27 to -40 C and +0.10 % from 27 to 85 C, which is not in the plan. The row is a stretch row, so it gates nothing meanwhile.
