# Gain trim hold routes and the held sample

## What failed

The first estimate for the gain trim's hold routes put 1.5 fF from `inp` to `hold_p` and from `inn` to `hold_n`, for about 15 um of each route beside its input pin's route. The hold bench read -65.6 dB of feedthrough at typical, well inside its -54 dB limit, but the settle bench at typical read `hold_step_mv` = 0.410 mV at gain code 0 and 0.434 mV at code 63, past the 0.4 mV of the rows settling and held_through_input_step.

## Cause

A full-scale step lands on the pins 1 ns after the hold edge, 0.4 V on each side in opposite directions. Through 1.5 fF onto about 2.1 pF at each hold node it moves each held value by about 0.3 mV, and the output followers carry that to the output. The feedthrough bench sees the same path as a tone, where 4 fF is its limit, but the held sample is judged against 0.4 mV on a step, which leaves room for about 1 fF.

## Fix

The sense pair is placed so that each hold route runs beside its input pin's route for at most 5 um, and the estimate in the top cell is 0.5 fF a side.

## Runs

The figures are from the hold and settle benches under `signoff sim` at typical, on the circuits of the gain trim's first release (commit 5aa187a), with the leaf cells on their schematics and the sampler core extracted.
