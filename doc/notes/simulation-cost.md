# Simulation cost, before and after the trim bits were merged

## What was seen

The clean-clone CI run C3 of commit 88ddd29 took 49 minutes on 8 cores against the specification's aim of 30. Its specification stage spent about 15,800 core-seconds: THD runs 33%, the gain bench 18%, the trim bench 13%, the noise bench 12%, the model bench 12%, the procedure bench 5% and the rest 7%. The model's trim fault reran the whole model bench, two transistor THD runs included, at five corners.

## What was done

- Each bit of both trim DACs is one device with `mult` equal to its unit count. The kit's model cards write every mismatch term as a coefficient over `sqrt(l*w*mult)`, for example the pfet_g5v0d10v5 threshold `vth0 = {-0.981+...+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(sky130_fd_pr__pfet_g5v0d10v5__vth0_slope/sqrt(l*w*mult))}`, and xschem's kit symbols pass both `mult` and `m`, so a bit keeps exactly the spread of its units' sum. The channel now simulates 263 MOSFETs (the channel bench's `device_count`), against 422 before.
- The trim and gain procedures on the model have a bench of their own, `model_trim`, with a still-only held run. The trim fault reruns it instead of the model bench.
- The noise bench's 47 fully-on probes sweep 5 points a decade instead of 20, and its post script finds the noise contributions' leaves in one pass. The pairwise search had taken about 90 s of Tcl a run, more than ngspice itself (note on the THD step and noise points).
- The THD deck keeps its 0.5 ns maximum step, since every larger step moved some corner's THD by more than 0.1 dB (same note).

## Before and after

Each bench ran once at typical with `--samples 0` on the same machine, the two commits side by side, each as `signoff sim -j 4 signoff/hortrack.toml BENCH --corner typical --samples 0` under `/usr/bin/time`, one bench after another. Before is commit 88ddd29, after is commit 5659b9f, whose benches and circuits are those of this release. The figure is the CPU time of signoff and everything it ran (user and system), in seconds. The thd bench runs three transients at typical (gain codes 32, 0 and 63), the others one sample each.

| Bench | Before (s) | After (s) | After over before |
|---|---|---|---|
| thd | 634.9 | 366.1 | 0.58 |
| gain | 147.0 | 85.5 | 0.58 |
| trim | 77.7 | 46.5 | 0.60 |
| noise | 247.9 | 7.2 | 0.03 |
| model | 568.2 | 347.9 | 0.61 |
| model_trim (new) | | 90.7 | |
| Sum | 1675.7 | 943.9 | 0.56 |

Weighted by C3's shares of the specification stage, the same ratios give about 0.55 of its simulation time. The transient benches alone save about 40%, which is the share of device evaluation that the 171 merged transistors carried. The noise bench saves nearly all of its time. The model bench saves the same 40% and its procedures move to `model_trim`, which costs about a sixth of the old model bench. So the trim fault, which reran the old model bench at five corners, now reruns a bench about six times shorter. The clean-clone CI time of this release is in the design review's run list.

## Drawn signal path

Drawing the input buffer pair, the steering cell and the output buffer pair added extracted devices to every transient. The channel bench's `device_count` at typical, from the same command on the schematics and with the four cells drawn:

| Cell | Schematic, pair cells | Drawn | Plan, at most |
|---|---|---|---|
| `hortrack_sampler` | 16 (drawn already) | 16 | 16 |
| `hortrack_input_buffer` | 8 | 12 | 16 |
| `hortrack_steering` | 32 | 48 | 60 |
| `hortrack_output_buffer` | 14 | 18 | 28 |
| Channel | 261 | 285 | 545 |

The schematic counts come from `signoff sim --out build/s2 signoff/hortrack.toml channel track noise --samples 0` on commit e8f9da6 (the sampler extracted, every other cell schematic) and the drawn ones from `signoff sim --out build/s5 signoff/hortrack.toml track hold channel settle thd --corner typical --samples 0` on the drawn cells of commit cfe13b9. R7 counted 263 on its schematics, since each output follower then had its own enable inverter. The followers and current sources are drawn as two fingers a half, the fewest that A B B A allows. The steering cell's ten W=100 devices are two W=50 fingers each in the common-centroid row, which needs a substrate tap in its middle, and its two pull-down mirrors are two fingers each. The row has four dummies with every terminal on `vss`, which LVS drops and ngspice still simulates. The count excludes the two copies of steering devices that the track deck drives to the steering cell's nets for V_dsat.
