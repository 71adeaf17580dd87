# CI: the model fault ran past its time-out

## What failed
The clean-clone `.ci/run` of the commit that brought the gain trim failed after
7,048 s: the specification stage passed (28 of 28 items, 3,428 s), but the
fault `trim_msb_halved_model` had not finished after 60 minutes, so the faults
check failed and the configuration ended in SIGNOFF FAIL. The other four
channel faults were caught.

## Cause
signoff gives each planted fault its `-j` divided by the number of faults, in
whole cores, and a fault runs the samples or corners of its row on those
alone. `make test` ran `signoff run` at its default `-j`, the 8 cores, so each
of the five channel faults had one core and ran its simulations one after
another while three cores stayed idle. The model fault runs the model bench at
the five corners, and each model bench then ran its block runs, the model and
its two transistor THD runs in turn: about 830 CPU seconds a corner with the
gain trim in, over 60 minutes in a row with the other faults beside it.

## Fix
- The model bench starts the transistor channel's two THD runs (full scale
  and -6 dBFS) in their own folders at its start, beside the block runs and
  the model, which need nothing from them. The model bench at typical took
  365 s of wall time, against 831 s for the bench before this change run at
  the same time, with the same figures (`thd_error_db` 0.0725,
  `thd_level_error_db` 0.2533, both runs `signoff sim ... model --corner
  typical --samples 0`).
- `make test` runs `signoff run -j` at twice the cores, so each channel fault
  gets three. Every simulation is one ngspice thread, so the specification
  stage only queues deeper.

No bench, row, time-out or fault changed.

## Result
R6, the clean-clone `.ci/run` of commit 79d7859: the five channel faults were
all caught in 1,304 s (the model fault at 15 to 16 LSB), the specification
stage took 3,444 s as before (3,428 s in the failed run), and the whole run
4,772 s, with both configurations in SIGNOFF PASS.
