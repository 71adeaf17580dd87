# Block-run values split by ngspice's notes

## What failed

The first run of the model bench at slow_cold stopped with "ngspice printed no level_11_inn". The log held the line `level_11_inn = 8.8691937400e-Note: Starting dynamic gmin stepping`.

## Cause

The input-follower run prints one operating point per staircase level. At slow_cold, with reltol 1e-6, ngspice needed gmin stepping for one of them and wrote its note on stderr while the value was still being written on stdout. Both went into the same log, so the note landed inside the number.

## Fix

`blocks::simulate` now sends stderr to a file of its own (`block_N_NAME.err`) and reads both files for errors, so a failed run still fails the bench. The printed values come from stdout alone.
