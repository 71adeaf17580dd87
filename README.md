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

The transistor figures below come from one run, called R10 here: the clean-clone `.ci/run` of commit 8cdac7c on 2026-12-23, whose circuits, layouts and transistor benches are those of this release, with an empty HOME and `CI=true`. In every row four cells are their drawn layouts, extracted with capacitance only: the sampler core, the input buffer pair, the steering cell and the output buffer pair. The bias, clock and both trim cells are their schematic netlists, and the wires between cells are per-net estimates from the macro floorplan (datasheet, section Floorplan). signoff prints such rows as "on the schematic", because not every block is extracted. The rows of the model bench (`model_thd`, `model_thd_level`, `model_offset`) come from R11, the clean-clone `.ci/run` of commit 4c80963 on 2026-12-23, which changed only the real-number model and repeated every other figure of R10. Each row names the bench and run that made it. The corners are typical (tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, resistors and capacitors high) and fast_hot (ff, 3.6 V, 85 C, low), and two of the project's own: fs_hot (fs, 3.6 V, 85 C, low) and sf_cold (sf, 3.0 V, -40 C, high). The mismatch rows use fixed seeds at typical. R11 met every row of the specification but the stretch rows `gain_drift` and `noise_stretch`, which gate nothing, with nothing in `signoff/pending`. All five configurations ended in SIGNOFF PASS (the channel's with 29 of 29 rows and 5 of 5 faults), and the run counted 165 passed and 0 failed in 1,908 s. The rows from `replica_feedforward` on are the project's own, added by the reviews of the plan and with the gain trim of the specification's later revision, which gives the gain trim no figures of its own.

| Row | Limit | Worst | Where | Status | Netlist | Bench (run R10 unless named) |
|---|---|---|---|---|---|---|
| `function_typical` | at most 1 mV | 0.0857223 mV | typical | met | four cells extracted | channel |
| `function` | at most 1 mV | 0.0857223 mV | typical | met | four cells extracted | channel |
| `output_common_mode` | at least 1.5, at most 2.5 V | 1.63318 V | fs_hot | met | four cells extracted | channel |
| `supply_current` | at most 3.3 mA | 1.51363 mA | typical | met | four cells extracted | channel |
| `thd` | at most -60 dBc | -73.0154 dBc | typical | met | four cells extracted | thd |
| `thd_mismatch` | at most -60 dBc | -72.9505 dBc | typical sample 1 | met | four cells extracted | thd |
| `thd_stretch` | at most -66 dBc | -73.0154 dBc | typical | met (stretch) | four cells extracted | thd |
| `bandwidth` | at least 60 MHz | 74.73547 MHz | sf_cold | met | four cells extracted | track |
| `settling` | at most 0.4 mV | 0.0550459 mV | fs_hot | met | four cells extracted | settle |
| `feedthrough` | at most -54 dB | -81.6028 dB | typical | met | four cells extracted | hold |
| `offset_residual` | at most 1.5 mV | 0.751 mV | typical sample 11 | met | four cells extracted | trim |
| `offset_residual_stretch` | at most 0.5 mV | 0.4763 mV | typical sample 12 | met (stretch) | four cells extracted | trim |
| `offset_untrimmed_sigma` | none, reported | 3.5389 mV | typical, sigma of 20 samples | measured (stretch) | four cells extracted | trim |
| `trim_range` | at least -0.75, at most 0.75 | -0.3773 (mean - 3 sigma; mean + 3 sigma is 0.3168) | typical, 20 samples | met | four cells extracted | trim |
| `trim_procedure` | at most 1 LSB | 0 LSB | typical sample 1 | met | four cells extracted | procedure |
| `noise` | at most 200 uV | 181.24 uV | fast_hot temp=85 | met | four cells extracted | noise |
| `startup` | at most 5 us | 0.2517 us | sf_cold | met | four cells extracted | startup |
| `model_thd` | at most 3 dB | 2.719 dB | slow_cold | met | model against four cells extracted | model (R11) |
| `model_trim_procedure` | at most 1 LSB | 0 LSB | typical | met | model | model_trim |
| `replica_feedforward` | at least 3 | 3.29162 | fs_hot | met | four cells extracted | track |
| `stack_margin` | at least 0.05 V | 0.0798488 V | fs_hot | met | four cells extracted | track |
| `held_through_input_step` | at most 0.4 mV | 0.0550459 mV | fs_hot | met | four cells extracted | settle |
| `gain_trim_residual` | at most 0.06% | 0.03457% | typical sample 15 | met | four cells extracted | trim |
| `gain_trim_step` | at most 0.1% | 0.08942% | typical sample 8 | met | four cells extracted | gain |
| `gain_trim_monotone` | above 0 | 0.06725% | typical sample 6 | met | four cells extracted | gain |
| `gain_trim_spare` | at least 2 codes | 17 | slow_cold temp=27 vdd=3.3 | met | four cells extracted | gain |
| `gain_procedure` | at most 1 LSB | 0 LSB | typical sample 1 | met | four cells extracted | gain |
| `model_gain_procedure` | at most 1 LSB | 0 LSB | typical | met | model | model_trim |
| `model_thd_level` | at most 3 dB | 2.5086 dB | slow_cold | met | model against four cells extracted | model (R11) |
| `model_offset` | at most 0.25 mV | 0.0588 mV | sf_cold | met | model against four cells extracted | model (R11) |
| `thd_gain_ends` | at most -60 dBc | -72.8304 dBc | typical gain=0 | met | four cells extracted | thd |
| `bandwidth_gain_ends` | at least 60 MHz | 71.87833 MHz | sf_cold gain=63 | met | four cells extracted | track |
| `gain_drift` | at most 0.1% | 0.31116% | typical sample 20 | missed (stretch) | four cells extracted | trim |
| `noise_stretch` | at most 180 uV | 181.24 uV | fast_hot temp=85 | missed (stretch) | four cells extracted | noise |

`signoff/pending` holds nothing: no row, cell or fault is open. The model meets `model_thd` and `model_thd_level` at slow_cold with the least margin (2.72 and 2.51 dB against 3), against transistor runs at the bench's 0.5 ns maximum step; at 0.1 ns the transistors' THD there moves, and the model's full-scale error would be about 3.3 dB (datasheet, section Real-number model; design note on the model's THD at the cold corners). The stretch row `noise_stretch` is missed by 1.24 uV (181.24 uV at fast_hot and 85 C against 180; the specification's 200 uV is met), since the filters went. The stretch row `gain_drift` is missed and printed as such: the held gain itself drifts by about 0.3% from 27 to -40 C, which no trim at 27 C can take out (datasheet, section Gain trim). Stretch rows gate nothing.

Each drawn cell has a configuration of its own, `signoff/NAME.toml`, with one row of the specification on that cell alone from its locked limits, and the other cells from their schematics. In R10 each ended in SIGNOFF PASS, clean in Magic's full DRC and in the kit's KLayout deck, with an LVS match:

| Cell | Size | Extracted devices | Wiring | Row on the cell alone, worst corner |
|---|---|---|---|---|
| `hortrack_sampler` | 126.4 by 116.6 um (14,733 um2) | 16 MOSFETs, 42 MIM units | 601 fF | `bandwidth` 83.3 MHz at slow_cold (three corners) |
| `hortrack_input_buffer` | 38.3 by 56.6 um (2,165 um2) | 12 | 398 fF | `feedthrough` -83.2 dB at sf_cold |
| `hortrack_steering` | 85.4 by 68.8 um (5,871 um2) | 48 MOSFETs (4 dummies) | 576 fF | `thd` -72.4 dBc at typical |
| `hortrack_output_buffer` | 36.1 by 79.6 um (2,874 um2) | 18 | 611 fF | `bandwidth` 79.3 MHz at sf_cold |

The followers and current sources of both buffer pairs are interdigitated A B B A, and the steering cell's tail units and diodes of both halves sit in one common-centroid row with dummies (datasheet, section Layout). The channel simulates 285 MOSFETs with the four cells extracted.

Each planted fault is a patch under `tests/faults/` that `signoff run` applies to a copy of the project. In R10 each failed its check:

| Fault | Patch | Check | Figure in the copy |
|---|---|---|---|
| `track` and `hold` exchanged at the clock driver's outputs | `clock_swap.patch` | `function_typical` | 312.6 mV |
| bias start-up device's gate tied to vss | `startup_gate_tied.patch` | `startup` | 10 to 14 us (never started in the window at typical) |
| trim DAC's most significant bit at `mult=16` of its 32 units | `trim_msb_halved.patch` | `offset_residual` | 6.81 mV (19 of 20 samples out) |
| the same halved trim MSB, seen through the model | `trim_msb_halved.patch` | `model_trim_procedure` | 7 to 13 LSB over the corners (bench `model_trim`) |
| gain DAC's bits 5 and 0 exchanged at their drivers | `gain_bits_swapped.patch` | `gain_trim_step` | 2.34 to 2.79% (every one of 10 samples) |
| follower MFP1's p-well tap tied to vss in the layout script | `sampler_island_tap_vss.patch` | `lvs` of the sampler | MFP1's body on vss, a third unmatched follower |
| one source column of the steering cell's tail row left without its strap to vss | `steering_tail_source_open.patch` | `lvs` of the steering cell | a p-half and an n-half tail finger with floating sources, `tail_p` and `tail_n` unmatched |

The model takes its bit weights from the trim DAC's run in the clocked channel and from the gain trim's own run, so a wrong bit reaches it too. There is no synthesized logic in the macro (the clock and trim-bit gates are transistors in their cells, because the kit has no 3.3 V standard cells), so no logic fault or OpenROAD flow applies.

## Running it

```
make run
make test
```

`make run` netlists the xschem leaf cells into `build/`, draws the four drawn cells with Magic, and runs the main job, the whole channel at the typical corner (bench `channel`), printing its figures and the number of MOSFETs that ngspice simulates. `make test` runs the tcltest cases of the measurement scripts, the trim procedure and the model (the model's cases run its own Icarus testbench), then `signoff run` on every configuration in `signoff/` at `-j` twice the cores (`make test JOBS=N` sets it; signoff gives each planted fault `-j` over the number of faults, and every simulation is one ngspice thread), then prints the open items in `signoff/pending`. `.ci/run` installs what it needs, builds from source, calls `make test`, prints how long each stage took and ends with a count of what passed and failed.

Other targets, none of which CI runs:

| Target | What it does |
|---|---|
| `make layout`, `make layout_plot` | draws the four drawn cells into `build/layout/`, and redraws their pictures and the floorplan's |
| `make plots` | redraws the datasheet curves |
| `make model` | runs the model bench at typical and writes `model/hortrack_typical.params` |
| `make records_thd`, `make records_transfer` | the model's THD over frequency and amplitude at every corner, and the trim transfer of the model and of one mismatch sample |
| `make records_level`, `make records_gain`, `make records_plots` | the model's and the transistors' THD over level and the gain transfer at typical, and their plots |
| `make records_offset_gain` | the offset moved between gain codes 0 and 63 on 20 mismatch samples (`bench/records.toml`) |
| `make records_common_mode` | THD over the input common mode from 0.5 to 1.3 V at the five corners (`bench/records.toml`) |
| `make trim_statistics` | the trim bench on 100 mismatch samples |
| `make crossings` | channel and track at eight crossed corners at gain codes 0, 32 and 63, the gain trim's headroom in track and at the held levels at all thirteen corners, and THD at the three crossings where the gain trim has the least room (`bench/crossings.toml`) |
| `make junction` | THD at every corner with the follower islands' junctions modelled from the kit's pw2dn parameters |

R11 took 1,908 s of wall time on 8 cores, 31.8 minutes against the specification's aim of 30: 1,340 s for the channel's specification stage and 397 s for its five faults. R10 took 2,032 s, 33.9 minutes: 1,426 s for the channel's specification stage, 430 s for its five faults, and about 176 s for the rest, that is the tcltests, drawing the four cells and the four drawn cells' configurations, of which the steering cell's THD at five corners took 123 s. The release before (R9, with the diode-node filters) took 2,015 s, and R7 (only the sampler drawn) 1,823 s, with its closing run at 1,737 s, so run-to-run spread is some 5%. The drawn cells add 22 extracted MOSFETs to every transient (285 against 263 with only the sampler drawn, design note on the simulation cost, before and after the trim bits were merged), and their configurations add about three minutes. The settle bench's two steps in track lengthen its transient from 3.3 to 3.4 us. No bench was eased in corners, samples, codes, stimulus, accuracy or limits. The THD deck keeps its 0.5 ns maximum step, since every larger step moved some corner's THD by more than 0.1 dB. On a machine with 2 cores the run would take about four times as long, over two hours, and every cell still to be drawn adds extracted devices and a configuration.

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
| `spice/hortrack.spice` | top cell with per-net wire estimates between cells from the floorplan |
| `layout/` | Magic scripts of the four drawn cells and the drawing steps they share, the macro floorplan, and the scripts that draw the pictures |
| `bench/` | ngspice decks, the offset and gain measurements, the trim, procedure, gain, model and model_trim command benches, the model's block runs and its Icarus runs, and the records and crossed-corner configurations |
| `meas/` | Tcl measurement scripts around ngspice's fft and .meas |
| `trim/procedure.tcl` | production trim procedure: gain, offset, then the gain checked at the chosen offset code |
| `model/` | real-number SystemVerilog model, its testbench, its stimulus benches and the typical corner's parameter file (generated by `make model`) |
| `signoff/` | sign-off configurations (the channel and each drawn cell), the locked limits and the pending list |
| `tests/` | tcltest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes and curves |
