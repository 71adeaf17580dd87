# Fully on nfets in the noise run

## What failed

The noise bench printed `output_uvrms` without the channel noise of the logic nfets that sit fully on in track (enable inverters, the clock's pull-downs, the trim bit drivers). ngspice reported 21 of them as undefined at typical, fast_hot and fs_hot and left them out of the total. At slow_cold it reported only 6 as undefined, yet the other 15 were just as fully on (Vgs = 3.0 V, Vds near 10 nV). For those 15 the kit gave a finite channel noise of about 1% of 4kT gds in power, so they were in the total but counted about a hundred times too low.

## Cause

The kit's thermal noise for a fully on nfet_g5v0d10v5 is negative or undefined at Vds = 0, and where it is defined it is far too small. Whether a device shows up as undefined depends on the corner, so the count of undefined devices says little about how much noise is missing.

## Fix

Every nfet outside the sampler that can be fully on in track, at any corner and trim code, has a current probe across its drain and source in the noise deck. The post script takes gds from the operating point and the transfer of a unit current across the device to the differential output from one ac run per probe, and integrates 4kT gds |Z|^2 over the bench's band (1 kHz to 10 GHz). A device counts as fully on where its channel noise is undefined or where the kit gives less than a quarter of 4kT gds in power. These devices are added in power. The run fails if a device with undefined noise has no probe, or if a probe does not see roughly 1/gds across its device.

The bound is 2.1 to 2.4 uV, 1.17 to 1.29% of the total, so it is added to `output_uvrms` rather than left out. Most of it comes from the drivers of trim bits 5 and 4 (1.78 and 1.10 uV at typical), whose gates couple to `outp` and `outn` above 100 MHz. The other 19 devices give 0.87 uV together.

| Corner | Undefined | In the bound | Bound | Share of `output_uvrms` | `output_uvrms` |
|---|---|---|---|---|---|
| typical | 21 | 21 | 2.266 uV | 1.285% | 176.33 uV |
| slow_cold | 6 | 21 | 2.128 uV | 1.278% | 166.60 uV |
| fast_hot | 21 | 21 | 2.397 uV | 1.284% | 186.59 uV |
| fs_hot | 21 | 21 | 2.165 uV | 1.174% | 184.42 uV |

The figures are from `signoff sim signoff/hortrack.toml noise --corner CORNER`, all at 85 C, with the sampler core extracted (capacitance only) and every other block from its schematic. Taking the undefined devices alone would give 0.0018 uV at slow_cold.

For the devices that the kit models sensibly (the transmission gate nfets in the output buffers and the trim DAC, the idle hold pull-down mirrors, the clock's track pass pair), 4kT gds |Z|^2 comes out 13 to 70% above the kit's own figure, mostly near 16%. gds from the operating point reads 10 to 14% above the conductance seen across the probe, so the bound errs high.
