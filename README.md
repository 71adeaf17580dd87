# hortrack

hortrack is a trimmed differential track-and-hold hard macro on SKY130 for the 10-bit, 10 MS/s SAR ADC of a microcontroller. It takes a 0.8 Vpp differential input at 0.9 V common mode through a 1 kOhm source and drives the ADC's capacitor DAC, 2 pF per side, from one 3.0 to 3.6 V supply over -40 to 85 C. A 6-bit offset trim, a 6-bit gain trim and an enable are pins, and a production trim procedure runs on a tester.

Each half is a chain of three source followers in g5v0d10v5 devices. A pfet follower buffers the pin, a switched nfet follower samples onto a MIM hold capacitor, and a pfet follower drives the output. The sampler is the MOS form of the linearized switched emitter follower (P. Thomas, M. Grözing, M. Berroth, "64-GS/s 6-bit Track-and-Hold Circuit With More Than 61 GHz Bandwidth at 1.0 Vpp Input Voltage Swing in 90-nm SiGe BiCMOS Technology", ISCAS 2021, Section II). A replica capacitor from the opposite input pin into the tail's diode supplies the hold capacitor's charging current, so the follower's current and gate-source voltage stay constant in track.

```
 source --/\/\-- inp --> input buffer --gate_p--> +---------------+ --hold_p--> output buffer --+--> outp (2 pF)
            1k      |                              | sampler core  |                             |
 source --/\/\-- inn --> input buffer --gate_n--> | followers,    | --hold_n--> output buffer --|--+--> outn (2 pF)
            1k      |  |                           | C_H, C_R      |                             |  |
                    +--+------ pin_p, pin_n -----> +---------------+                  trim DAC --+--+ <-- trim5..0
                                                    ^ diode_p, diode_n                           |  |
                                        hold_p, hold_n --> gain trim ----------------------------+--+ <-- gain5..0
                          steering (tails, hold pull-downs) <-- track, hold -- clock <-- clk
                          clock --> mute, mute_b --> input buffers
                          bias (constant-gm, start-up, clock_high, trim_ref) <-- en, to every block
```

## Results

The transistor figures below come from one run, called R7 here: the clean-clone `.ci/run` of commit 3cf7558 on 2026-12-22, whose circuits and benches are those of this release, with an empty HOME and `CI=true`. In every row the sampler core is its drawn layout, extracted with capacitance only, and the other blocks are their schematic netlists. signoff prints such rows as "on the schematic", because not every block is extracted. The model rows come from the same run. Each row names the bench that made it. The corners are typical (tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, resistors and capacitors high) and fast_hot (ff, 3.6 V, 85 C, low), and two of the project's own: fs_hot (fs, 3.6 V, 85 C, low) and sf_cold (sf, 3.0 V, -40 C, high). The mismatch rows use fixed seeds at typical. R7 met every row, and both configurations ended in SIGNOFF PASS with 161 passed and 0 failed. The rows from `replica_feedforward` on are the project's own, added by the reviews of the plan and with the gain trim of the specification's later revision, which gives the gain trim no figures of its own.

| Row | Limit | Worst | Where | Status | Netlist | Bench (run R7) |
|---|---|---|---|---|---|---|
| `function_typical` | at most 1 mV | 0.079466 mV | typical | met | sampler extracted | channel |
| `function` | at most 1 mV | 0.079466 mV | typical | met | sampler extracted | channel |
| `output_common_mode` | at least 1.5, at most 2.5 V | 1.6334 V | fs_hot | met | sampler extracted | channel |
| `supply_current` | at most 3.3 mA | 1.51509 mA | typical | met | sampler extracted | channel |
| `thd` | at most -60 dBc | -72.8813 dBc | typical | met | sampler extracted | thd |
| `thd_mismatch` | at most -60 dBc | -72.8275 dBc | typical sample 10 | met | sampler extracted | thd |
| `thd_stretch` | at most -66 dBc | -72.8813 dBc | typical | met (stretch) | sampler extracted | thd |
| `bandwidth` | at least 60 MHz | 71.14634 MHz | sf_cold | met | sampler extracted | track |
| `settling` | at most 0.4 mV | 0.122745 mV | fs_hot | met | sampler extracted | settle |
| `feedthrough` | at most -54 dB | -75.9411 dB | fast_hot | met | sampler extracted | hold |
| `offset_residual` | at most 1.5 mV | 0.7473 mV | typical sample 20 | met | sampler extracted | trim |
| `offset_residual_stretch` | at most 0.5 mV | 0.4823 mV | typical sample 18 | met (stretch) | sampler extracted | trim |
| `offset_untrimmed_sigma` | none, reported | 5.0107 mV | typical, sigma of 20 samples | measured (stretch) | sampler extracted | trim |
| `trim_range` | at least -0.75, at most 0.75 | 0.5332 (mean + 3 sigma; mean - 3 sigma is -0.4518) | typical, 20 samples | met | sampler extracted | trim |
| `trim_procedure` | at most 1 LSB | 0 LSB | typical sample 1 | met | sampler extracted | procedure |
| `noise` | at most 200 uV | 175.136 uV | fast_hot temp=85 | met | sampler extracted | noise |
| `startup` | at most 5 us | 0.2677 us | sf_cold | met | sampler extracted | startup |
| `model_thd` | at most 3 dB | 2.5841 dB | sf_cold | met | model against sampler extracted | model |
| `model_trim_procedure` | at most 1 LSB | 0 LSB | typical | met | model | model_trim |
| `replica_feedforward` | at least 3 | 3.618078 | fs_hot | met | sampler extracted | track |
| `stack_margin` | at least 0.05 V | 0.07977029 V | fs_hot | met | sampler extracted | channel |
| `held_through_input_step` | at most 0.4 mV | 0.122745 mV | fs_hot | met | sampler extracted | settle |
| `gain_trim_residual` | at most 0.06% | 0.04105% | typical sample 17 | met | sampler extracted | trim |
| `gain_trim_step` | at most 0.1% | 0.0887% | typical sample 8 | met | sampler extracted | gain |
| `gain_trim_monotone` | above 0 | 0.06796% | typical sample 6 | met | sampler extracted | gain |
| `gain_trim_spare` | at least 2 codes | 15 | fast_hot temp=27 vdd=3.3 | met | sampler extracted | gain |
| `gain_procedure` | at most 1 LSB | 0 LSB | typical sample 1 | met | sampler extracted | gain |
| `model_gain_procedure` | at most 1 LSB | 0 LSB | typical | met | model | model_trim |
| `model_thd_level` | at most 3 dB | 1.7753 dB | fs_hot | met | model against sampler extracted | model |
| `model_offset` | at most 0.25 mV | 0.0885 mV | sf_cold | met | model against sampler extracted | model |
| `thd_gain_ends` | at most -60 dBc | -72.7132 dBc | typical gain=0 | met | sampler extracted | thd |
| `bandwidth_gain_ends` | at least 60 MHz | 68.24255 MHz | sf_cold gain=63 | met | sampler extracted | track |
| `gain_drift` | at most 0.1% | 0.31211% | typical sample 19 | missed (stretch) | sampler extracted | trim |
| `noise_stretch` | at most 180 uV | 175.136 uV | fast_hot temp=85 | met (stretch) | sampler extracted | noise |

No row of the specification or of the project is left in `signoff/pending`. It lists the three cells that are not drawn yet but already have locked limits (the input buffer pair, the output buffer pair and the steering cell) and the steering cell's layout fault, under keys with no colon, so they gate nothing until they are built. The stretch row `gain_drift` is missed and printed as such: the held gain itself drifts by about 0.3% from 27 to -40 C, which no trim at 27 C can take out (datasheet, section Gain trim). Stretch rows gate nothing.

The drawn sampler core has a configuration of its own, `signoff/hortrack_sampler.toml`. In R7 it ended in SIGNOFF PASS: DRC clean in Magic's full rules and in the kit's KLayout deck, LVS matched (24 devices and 10 ports), 601 fF of extracted wiring capacitance, 126.4 by 116.6 um (14,733 um2), and a track-mode bandwidth on the extracted core of 74.0 MHz worst (slow_cold; 94.8 MHz at typical, 122.9 MHz at fast_hot), with the gain trim at mid-scale.

Each planted fault is a patch under `tests/faults/` that `signoff run` applies to a copy of the project. In R7 each failed its check:

| Fault | Patch | Check | Figure in the copy |
|---|---|---|---|
| `track` and `hold` exchanged at the clock driver's outputs | `clock_swap.patch` | `function_typical` | 312.6 mV |
| bias start-up device's gate tied to vss | `startup_gate_tied.patch` | `startup` | 10 to 14 us (never started in the window at typical) |
| trim DAC's most significant bit at `mult=16` of its 32 units | `trim_msb_halved.patch` | `offset_residual` | 8.44 mV (17 of 20 samples out) |
| the same halved trim MSB, seen through the model | `trim_msb_halved.patch` | `model_trim_procedure` | 9 to 14 LSB over the corners (bench `model_trim`) |
| gain DAC's bits 5 and 0 exchanged at their drivers | `gain_bits_swapped.patch` | `gain_trim_step` | 2.38 to 2.81% (every one of 10 samples) |
| follower MFP1's p-well tap tied to vss in the layout script | `sampler_island_tap_vss.patch` | `lvs` of the sampler | MFP1's body on vss, a third unmatched follower |

The model takes its bit weights from the trim DAC's run in the clocked channel and from the gain trim's own run, so a wrong bit reaches it too. There is no synthesized logic in the macro (the clock and trim-bit gates are transistors in their cells, because the kit has no 3.3 V standard cells), so no logic fault or OpenROAD flow applies.

## Running it

```
make run
make test
```

`make run` netlists the xschem leaf cells into `build/`, draws the sampler core with Magic, and runs the main job, the whole channel at the typical corner (bench `channel`), printing its figures and the number of MOSFETs that ngspice simulates. `make test` runs the tcltest cases of the measurement scripts, the trim procedure and the model (the model's cases run its own Icarus testbench), then `signoff run` on every configuration in `signoff/` at `-j` twice the cores (`make test JOBS=N` sets it; signoff gives each planted fault `-j` over the number of faults, and every simulation is one ngspice thread), then prints the open items in `signoff/pending`. `.ci/run` installs what it needs, builds from source, calls `make test`, prints how long each stage took and ends with a count of what passed and failed.

Other targets, none of which CI runs:

| Target | What it does |
|---|---|
| `make layout`, `make layout_plot` | draws the sampler core into `build/layout/`, and redraws its picture |
| `make plots` | redraws the datasheet curves |
| `make model` | runs the model bench at typical and writes `model/hortrack_typical.params` |
| `make records_thd`, `make records_transfer` | the model's THD over frequency and amplitude at every corner, and the trim transfer of the model and of one mismatch sample |
| `make records_level`, `make records_gain`, `make records_plots` | the model's and the transistors' THD over level and the gain transfer at typical, and their plots |
| `make records_offset_gain` | the offset moved between gain codes 0 and 63 on 20 mismatch samples (`bench/records.toml`) |
| `make records_common_mode` | THD over the input common mode from 0.5 to 1.3 V at the five corners (`bench/records.toml`) |
| `make trim_statistics` | the trim bench on 100 mismatch samples |
| `make crossings` | channel and track at eight crossed corners at gain codes 0, 32 and 63, the gain trim's headroom in track and at the held levels at all thirteen corners, and THD at the three crossings where the gain trim has the least room (`bench/crossings.toml`) |
| `make junction` | THD at every corner with the follower islands' junctions modelled from the kit's pw2dn parameters |

R7 took 1,823 s of wall time on 8 cores, 30.4 minutes against the specification's aim of 30: 1,366 s for the specification stage, 431 s for the channel's five faults, and 26 s for the rest, the tcltests and the sampler's configuration among them. The closing clean-clone run of commit 2040e0c, which adds documents and a refactor of two bench callbacks to R7's commit, gave all 232 of R7's figures again in 1,737 s, 28.9 minutes (1,303 s and 410 s), so the time varies by some 5% from run to run around the aim. The clean-clone run of the release before (C3, commit 88ddd29) took 2,926 s here (2,083 s and 821 s). Three changes brought it down, with no bench eased in corners, samples, codes, stimulus, accuracy or limits: each trim and gain bit is one device with `mult` (263 simulated MOSFETs against 422), the trim and gain procedures on the model run in a bench of their own (`model_trim`), which the model's trim fault reruns instead of the model bench, and the noise bench's post script and its probe sweeps got faster (notes `simulation-cost.md` and `thd-step-and-noise-points.md`). The THD deck keeps its 0.5 ns maximum step, since every larger step moved some corner's THD by more than 0.1 dB. On a machine with 2 cores the run would take about four times as long, near two hours, and every cell still to be drawn adds extracted devices.

The tools are ngspice, xschem, Magic, Icarus Verilog (`iverilog -g2012`, `vvp`), Tcl 8.6 with tcltest, the SKY130 PDK under `PDK_ROOT` (sky130A), gnuplot for `make plots` and `make records_plots`, KLayout's Python module (`$PYTHON_EXE`) for `make layout_plot`, and `signoff`, the project's sign-off command. `signoff` judges every row of the specification over the corners and mismatch samples, checks the locked limits and plants the faults. Only a run whose last line is SIGNOFF PASS is signed off. While any row, cell or fault stays in `signoff/pending`, the verdict is SIGNOFF OPEN.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V analog supply and ground |
| inp, inn | input | differential input, 0.9 V common mode, 0.8 Vpp |
| outp, outn | output | held differential output into 2 pF per side |
| clk | input | 3.3 V CMOS, high is track, the falling edge samples |
| en | input | 3.3 V CMOS, low turns every branch off |
| trim5 to trim0 | input | offset trim code, 3.3 V CMOS, mid-scale between 31 and 32 |
| gain5 to gain0 | input | gain trim code, 3.3 V CMOS, mid-scale between 31 and 32, code 63 the highest gain |

## Where things are

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: bias, clock, input buffer, sampler, steering, output buffer, offset trim DAC, gain trim |
| `spice/hortrack.spice` | top cell with estimated wire loads between blocks |
| `layout/` | Magic script of the drawn sampler core, and the script that draws its picture |
| `bench/` | ngspice decks, the offset and gain measurements, the trim, procedure, gain, model and model_trim command benches, the model's block runs and its Icarus runs, and the records and crossed-corner configurations |
| `meas/` | Tcl measurement scripts around ngspice's fft and .meas |
| `trim/procedure.tcl` | production trim procedure: gain, offset, then the gain checked at the chosen offset code |
| `model/` | real-number SystemVerilog model, its testbench, its stimulus benches and the typical corner's parameter file (generated by `make model`) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tcltest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes and curves |
