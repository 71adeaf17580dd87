# hortrack

hortrack is a trimmed differential track-and-hold hard macro on SKY130 for the 10-bit, 10 MS/s SAR ADC of a microcontroller. It takes a 0.8 Vpp differential input at 0.9 V common mode through a 1 kOhm source and drives the ADC's capacitor DAC, 2 pF per side, from one 3.0 to 3.6 V supply over -40 to 85 C. A 6-bit offset trim and an enable are pins, and a production trim procedure runs on a tester.

Each half is a chain of three source followers in g5v0d10v5 devices. A pfet follower buffers the pin, a switched nfet follower samples onto a MIM hold capacitor, and a pfet follower drives the output. The sampler is the MOS form of the linearized switched emitter follower (P. Thomas, M. Grözing, M. Berroth, "64-GS/s 6-bit Track-and-Hold Circuit With More Than 61 GHz Bandwidth at 1.0 Vpp Input Voltage Swing in 90-nm SiGe BiCMOS Technology", ISCAS 2021, Section II). A replica capacitor from the opposite input pin into the tail's diode supplies the hold capacitor's charging current, so the follower's current and gate-source voltage stay constant in track.

```
 source --/\/\-- inp --> input buffer --gate_p--> +---------------+ --hold_p--> output buffer --+--> outp (2 pF)
            1k      |                              | sampler core  |                             |
 source --/\/\-- inn --> input buffer --gate_n--> | followers,    | --hold_n--> output buffer --|--+--> outn (2 pF)
            1k      |  |                           | C_H, C_R      |                             |  |
                    +--+------ pin_p, pin_n -----> +---------------+                  trim DAC --+--+ <-- trim5..0
                                                    ^ diode_p, diode_n
                          steering (tails, hold pull-downs) <-- track, hold -- clock <-- clk
                          clock --> mute, mute_b --> input buffers
                          bias (constant-gm, start-up, clock_high, trim_ref) <-- en, to every block
```

## Results

The transistor figures below come from one run, called R3 here: `signoff run signoff/hortrack.toml` on 2026-12-21, on the circuits of commit 5c50ea8, which have not changed since. In every row the sampler core is its drawn layout, extracted with capacitance only, and the other blocks are their schematic netlists. signoff prints such rows as "on the schematic", because not every block is extracted. The two model rows come from run M1, `make records_transfer` on commit 5697bb6, which runs the model bench at every corner (`signoff sim signoff/hortrack.toml model --samples 0`). Each row names the bench that made it. The corners are typical (tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, resistors and capacitors high), fast_hot (ff, 3.6 V, 85 C, low) and the project's own crossing fs_hot (fs, 3.6 V, 85 C, low). The mismatch rows use fixed seeds at typical. R3 ended in SIGNOFF OPEN, with only the two model rows open. Both are met in M1, so nothing is left in `signoff/pending`. The last three rows are the project's own.

| Row | Limit | Worst | Where | Status | Netlist | Bench (run R3 unless named) |
|---|---|---|---|---|---|---|
| `function_typical` | at most 1 mV | 0.08634 mV | typical | met | sampler extracted | channel |
| `function` | at most 1 mV | 0.08634 mV | typical | met | sampler extracted | channel |
| `output_common_mode` | at least 1.5, at most 2.5 V | 1.6556 V (2.1775 V at slow_cold) | fs_hot | met | sampler extracted | channel |
| `supply_current` | at most 3.3 mA | 1.4255 mA | typical | met | sampler extracted | channel |
| `thd` | at most -60 dBc | -72.763 dBc | typical | met | sampler extracted | thd |
| `thd_mismatch` | at most -60 dBc | -72.685 dBc | typical sample 1 | met | sampler extracted | thd |
| `thd_stretch` | at most -66 dBc | -72.763 dBc | typical | met (stretch) | sampler extracted | thd |
| `bandwidth` | at least 60 MHz | 91.022 MHz | slow_cold | met | sampler extracted | track |
| `settling` | at most 0.4 mV | 0.057906 mV | fs_hot | met | sampler extracted | settle |
| `feedthrough` | at most -54 dB | -81.506 dB | fast_hot | met | sampler extracted | hold |
| `offset_residual` | at most 1.5 mV | 0.7201 mV | typical sample 17 | met | sampler extracted | trim |
| `offset_residual_stretch` | at most 0.5 mV | 0.3944 mV | typical sample 18 | met (stretch) | sampler extracted | trim |
| `offset_untrimmed_sigma` | none, reported | 3.6347 mV | typical, sigma of 20 samples | measured (stretch) | sampler extracted | trim |
| `trim_range` | at least -0.75, at most 0.75 | 0.41532 (mean + 3 sigma; mean - 3 sigma is -0.38508) | typical, 20 samples | met | sampler extracted | trim |
| `trim_procedure` | at most 1 LSB | 0 LSB | typical, 3 samples | met | sampler extracted | procedure |
| `noise` | at most 200 uV | 187.47 uV | fast_hot temp=85 | met | sampler extracted | noise |
| `startup` | at most 5 us | 0.1943 us | slow_cold | met | sampler extracted | startup |
| `model_thd` | at most 3 dB | 2.0664 dB (0.0847 dB at typical) | fs_hot | met | model against sampler extracted | model, run M1 |
| `model_trim_procedure` | at most 1 LSB | 0 LSB | every corner | met | model | model, run M1 |
| `replica_feedforward` | at least 3 | 3.5206 | fs_hot | met | sampler extracted | track |
| `stack_margin` | at least 0.05 V | 0.07977 V | fs_hot | met | sampler extracted | channel |
| `held_through_input_step` | at most 0.4 mV | 0.057906 mV | fs_hot | met | sampler extracted | settle |

The drawn sampler core has a configuration of its own, `signoff/hortrack_sampler.toml`. Its run on the same commit (`signoff run signoff/hortrack_sampler.toml`, called R3s) ended in SIGNOFF PASS: DRC clean in Magic's full rules and in the kit's KLayout deck, LVS matched, 601 fF of extracted wiring capacitance, 126.4 by 116.6 um (14,733 um2), and a track-mode bandwidth on the extracted core of 91.0 MHz worst (slow_cold; 115.9 MHz at typical, 148.3 MHz at fast_hot).

Each planted fault is a patch under `tests/faults/` that `signoff run` applies to a copy of the project. In R3 and R3s each of the first four failed its check. The fifth came with the model, and it failed its check in R4, the clean-clone `.ci/run` of commit badd211 on 2026-12-21, whose figures for every row equal those of R3 and M1:

| Fault | Patch | Check | Figure in the copy |
|---|---|---|---|
| `track` and `hold` exchanged at the clock driver's outputs | `clock_swap.patch` | `function_typical` | 312.6 mV |
| bias start-up device's gate tied to vss | `startup_gate_tied.patch` | `startup` | 14 us (never started in the window) |
| trim DAC's most significant bit with 16 of its 32 units | `trim_msb_halved.patch` | `offset_residual` | 7.08 mV |
| follower MFP1's p-well tap tied to vss in the layout script | `sampler_island_tap_vss.patch` | `lvs` of the sampler | MFP1's body on vss, a third unmatched follower |
| the same halved trim MSB, seen through the model | `trim_msb_halved.patch` | `model_trim_procedure` | 7 LSB at typical, 7 to 14 LSB over the corners (R4) |

The model takes its bit weights from the trim DAC's own run, so the halved MSB reaches it too. There is no synthesized logic in the macro (the clock and trim-bit gates are transistors in their cells, because the kit has no 3.3 V standard cells), so no logic fault or OpenROAD flow applies.

## Running it

```
make run
make test
```

`make run` netlists the xschem leaf cells into `build/`, draws the sampler core with Magic, and runs the main job, the whole channel at the typical corner (bench `channel`), printing its figures. `make test` runs the tcltest cases of the measurement scripts, the trim procedure and the model (the model's cases run its own Icarus testbench), then `signoff run` on every configuration in `signoff/`, then prints the open items in `signoff/pending`. `make layout` draws the sampler core into `build/layout/`, `make layout_plot` redraws its picture, `make plots` redraws the datasheet curves, `make model` runs the model bench at typical and writes its parameter file into `model/hortrack_typical.params`, `make records_thd` and `make records_transfer` record the model's THD over frequency and amplitude at every corner and the trim transfer of the model and of one mismatch sample (`make records_plots` draws them), and `make junction` repeats THD at every corner with the follower islands' junctions modelled from the kit's pw2dn parameters (see the datasheet). `.ci/run` installs what it needs, builds from source, calls `make test`, prints how long each stage took and ends with a count of what passed and failed.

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

## Where things are

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: bias, clock, input buffer, sampler, steering, output buffer, trim DAC |
| `spice/hortrack.spice` | top cell with estimated wire loads between blocks |
| `layout/` | Magic script of the drawn sampler core, and the script that draws its picture |
| `bench/` | ngspice decks, the offset measurement, the trim, procedure and model command benches, the model's block runs and its Icarus runs |
| `meas/` | Tcl measurement scripts around ngspice's fft and .meas |
| `trim/procedure.tcl` | production trim procedure |
| `model/` | real-number SystemVerilog model, its testbench, its two stimulus benches and the typical corner's parameter file (generated by `make model`) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tcltest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes and curves |
