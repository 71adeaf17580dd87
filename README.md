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

Every figure below comes from one run, called R2 here: `signoff run signoff/hortrack.toml` on 2026-12-20, on the circuits of commit 30b19e8. All of them are from the schematic netlists, because no block is drawn yet (so nothing is extracted) and no model exists. Each row names the bench that made it. The corners are typical (tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, resistors and capacitors high) and fast_hot (ff, 3.6 V, 85 C, low), and the mismatch rows use fixed seeds at typical. R2 ended in SIGNOFF OPEN. The two model rows, the layout, the model and the layout fault stay in `signoff/pending`. The last two rows are the project's own, from the second review of the plan.

| Row | Limit | Worst | Where | Status | Netlist | Bench in run R2 |
|---|---|---|---|---|---|---|
| `function_typical` | at most 1 mV | 0.092377 mV | typical | met | schematic | channel |
| `function` | at most 1 mV | 0.092377 mV | typical | met | schematic | channel |
| `output_common_mode` | at least 1.5, at most 2.5 V | 2.1812 V | slow_cold | met | schematic | channel |
| `supply_current` | at most 3.3 mA | 1.3827 mA | typical | met | schematic | channel |
| `thd` | at most -60 dBc | -72.095 dBc | typical | met | schematic | thd |
| `thd_mismatch` | at most -60 dBc | -71.888 dBc | typical sample 4 | met | schematic | thd |
| `thd_stretch` | at most -66 dBc | -72.095 dBc | typical | met (stretch) | schematic | thd |
| `bandwidth` | at least 60 MHz | 98.3 MHz | slow_cold | met | schematic | track |
| `settling` | at most 0.4 mV | 0.0040779 mV | slow_cold | met | schematic | settle |
| `feedthrough` | at most -54 dB | -81.974 dB | slow_cold | met | schematic | hold |
| `offset_residual` | at most 1.5 mV | 0.7342 mV | typical sample 17 | met | schematic | trim |
| `offset_residual_stretch` | at most 0.5 mV | 0.4029 mV | typical sample 14 | met (stretch) | schematic | trim |
| `offset_untrimmed_sigma` | none, reported | 5.3544 mV | typical, sigma of 20 samples | measured (stretch) | schematic | trim |
| `trim_range` | at least -0.75, at most 0.75 | -0.60346 (mean - 3 sigma; mean + 3 sigma is 0.57524) | typical, 20 samples | met | schematic | trim |
| `trim_procedure` | at most 1 LSB | 0 LSB | typical sample 1 | met | schematic | procedure |
| `noise` | at most 200 uV | 173.93 uV | fast_hot temp=85 | met | schematic | noise |
| `startup` | at most 5 us | 0.1834 us | slow_cold | met | schematic | startup |
| `model_thd` | at most 3 dB | none | none | pending (no model yet) | none | none yet |
| `model_trim_procedure` | at most 1 LSB | none | none | pending (no model yet) | none | none yet |
| `replica_feedforward` | at least 3 | 4.7525 | fast_hot | met | schematic | track |
| `held_through_input_step` | at most 0.4 mV | 0.0040779 mV | slow_cold | met | schematic | settle |

Each planted fault is a patch under `tests/faults/` that `signoff run` applies to a copy of the project. In R2 each one failed its row:

| Fault | Patch | Row | Figure in the copy |
|---|---|---|---|
| `track` and `hold` exchanged at the clock driver's outputs | `clock_swap.patch` | `function_typical` | 312.6 mV |
| bias start-up device's gate tied to vss | `startup_gate_tied.patch` | `startup` | 14 us (never started in the window) |
| trim DAC's most significant bit with 16 of its 32 units | `trim_msb_halved.patch` | `offset_residual` | 6.46 mV |

The layout fault waits for the sampler layout, and the trim fault must also move the model's offset per code once the model exists. There is no synthesized logic in the macro (the clock and trim-bit gates are transistors in their cells), so no logic fault or OpenROAD flow applies.

## Running it

```
make run
make test
```

`make run` netlists the xschem leaf cells into `build/` and runs the main job, the whole channel at the typical corner (bench `channel`), printing its figures. `make test` runs the tcltest cases of the measurement scripts and the trim procedure, then `signoff run` on every configuration in `signoff/`, then prints the open items in `signoff/pending`. `make plots` redraws the datasheet curves. `.ci/run` installs what it needs, builds from source, calls `make test`, prints how long each stage took and ends with a count of what passed and failed.

The tools are ngspice, xschem, Tcl 8.6 with tcltest, the SKY130 PDK under `PDK_ROOT` (sky130A), gnuplot for `make plots`, and `signoff`, the project's sign-off command. `signoff` judges every row of the specification over the corners and mismatch samples, checks the locked limits and plants the faults. Only a run whose last line is SIGNOFF PASS is signed off. While any row, cell or fault stays in `signoff/pending`, the verdict is SIGNOFF OPEN.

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
| `spice/hortrack.spice` | top cell with estimated wire loads |
| `bench/` | ngspice decks, the offset measurement and the trim and procedure command benches |
| `meas/` | Tcl measurement scripts around ngspice's fft and .meas |
| `trim/procedure.tcl` | production trim procedure |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tcltest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes and curves |
