# Trim bench voided by a gmin stepping warning

## What failed

The first whole sign-off run after the tail stack was widened (`signoff run signoff/hortrack.toml` on 2026-12-21, sampler extracted) gave no value for two of the 20 mismatch samples of the trim bench (samples 5 and 17). The rows `offset_residual` and `trim_range` ended in an error, because the offset script stopped with `Error: offset: ngspice: Warning: Dynamic gmin stepping failed`.

## Cause

The offset script fails the run on any ngspice line that ends in "failed", so that a failed measure (`held_0 = failed`) can never pass as a number. For those two samples the operating point did not converge by gmin stepping, and ngspice then reached it by source stepping (`Note: Source stepping completed`). The measures were all printed and valid. The script took the gmin warning for a failure.

## Fix

The script now passes over the two gmin stepping warnings. A failed source stepping, the last resort before ngspice falls back to a transient operating point, still fails the run, as does any failed measure. Two test cases hold both sides: a log with both gmin warnings and a completed source stepping parses, and one whose source stepping failed does not.
