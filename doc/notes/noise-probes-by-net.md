# Fully on nfets bounded from nets

## What failed

The noise bench took each fully on nfet's g_ds from its operating point (`@m.xdut.xsteering.xmenn...[gds]`) and matched the kit's undefined noise to a probe by the device's name. An extracted cell is flat and its devices are renumbered (`xsteering.x12`), so with the steering cell or the output buffer pair drawn, every noise run would have failed on a missing device.

The first net-only version counted every probe that the operating point left with no voltage across it, with g_on from the probe's own impedance at 1 kHz. At typical and 85 C it read `output_uvrms` 171.01 uV against 164.552 uV before (`signoff sim signoff/hortrack.toml noise --corner typical`, schematics with the sampler extracted). The bound rose from 2.0 to 46.6 uV, and 32.9 uV of it came from each of the output pair's pass gates (`xoutput.xm4p`, `xoutput.xm4n`).

## Cause

The pass gates from `pbias` to the output current sources' gates carry no dc current, so nothing across them reads a voltage, but the kit models their channel noise properly and the summary already holds it. Counting them again put their noise in twice. The old script left them to the kit because it could compare the kit's figure for the named device with 4kT g_ds, which a renumbered device no longer allows.

## Fix

A probe now counts where the operating point leaves both of its sides within 10 mV of `vss`. Those are the pull-downs whose gate is high, which the kit gives undefined noise or about 1% of 4kT g_on at ss. The transmission gates and the clock's pass pair sit between live nets and stay with the kit. g_on is the conductance seen across the probe at 1 kHz, so anything in parallel adds to it and the bound errs high. The script still fails a run where an undefined device named after a probe is not counted, and where a block with renumbered devices has more undefined devices than counted probes.

At the five corners the bound reads 1.85 to 2.06 uV (29 probes) and `output_uvrms` is within 0.01% of run R7 (`signoff sim --out build/s2 signoff/hortrack.toml channel track noise --samples 0`, schematics with the sampler extracted).
