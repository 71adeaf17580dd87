# clock_high ripple with a 2 pF decoupling capacitor

## What failed

The clock block charges the track or hold net from `clock_high` at every edge. Each net carries four steering gates (nfet W=48 L=0.5) and about 60 fF of wire, so one rising edge draws about 0.4 pC from the rail. With 2 pF of MIM on `clock_high`, the clocked testbench at typical (tt, 3.3 V, 27 C, 10 MS/s) showed 155 mV peak to peak on the rail, and the tail drain behind a steering device with its gate on `clock_high` dipped to 0.27 V against a mean of 0.36 V.

## Cause

The edge lasts a few hundred picoseconds, far shorter than any response of the follower that drives the rail, so the charge comes from the capacitor alone. The droop is Q/C, about 0.4 pC over 2 pF.

## Fix

The rail is now driven by an nfet follower (body on source, 31 uA bias) from the replica stack and decoupled with 12 MIM units of 32 um by 32 um, about 24 pF. The follower restores the charge between edges. Ten units (about 20 pF) gave 19.7 mV at typical, too close to the 20 mV target, so two more were added.

| Corner | Ripple, peak to peak | Mean clock_high |
|---|---|---|
| typical | 16.5 mV | 1.407 V |
| slow_cold (ss, 3.0 V, -40 C) | 15.9 mV | 1.411 V |
| fast_hot (ff, 3.6 V, 85 C) | 17.5 mV | 1.433 V |

These are schematic figures from a transient of the bias and clock blocks together, with real steering nfets as the load, measured over two clock periods after 700 ns.
