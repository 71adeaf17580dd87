# Clock-swap fault hidden by the fitted gain

## What failed

The planted fault that exchanges `track` and `hold` at the clock driver's outputs did not fail `function_typical`. The channel bench printed a sample error of 0.05 mV, with a fitted gain of -2e-5 and an output common mode of 1.11 V.

## Cause

With the phases exchanged, the input buffer is muted while the follower should track, so the follower stays off and the outputs sit still. The fit of gain, offset and aperture delay was free in gain, so it fitted a gain of zero to a constant output and found almost no residual. Bounding the aperture delay alone, as the first review asked, does not catch a channel that does nothing.

## Fix

The fit now keeps the gain between 0.75 and 1.0. A chain of three source followers cannot exceed 1, and the working channel sits near 0.87 to 0.89 at every corner. A dead or inverted channel is held at 0.75, and its residuals then carry the whole signal (test cases `channel-5` and `channel-6`).
