* hortrack track-mode response: clock held in track, differential 1 V ac at the sources

.include ../spice/hortrack.spice
.include fixture.spice

* A leaf's own configuration lists that leaf alone, so the deck brings the
* other leaves' netlists itself. Where signoff supplies a cell, it drops the
* deck's copy of it.
.include ../build/hortrack_bias.spice
.include ../build/hortrack_clock.spice
.include ../build/hortrack_input_buffer.spice
.include ../build/hortrack_sampler.spice
.include ../build/hortrack_steering.spice
.include ../build/hortrack_output_buffer.spice
.include ../build/hortrack_trim.spice
.include ../build/hortrack_gain_trim.spice

vsupply vdd 0 {vdd}
venable enable_drive 0 {vdd}
vclock clock_drive 0 {vdd}

vsource_p source_p 0 dc 0.9 ac 0.5
vsource_n source_n 0 dc 0.9 ac 0.5 180

* The same channel with its replica capacitors' pin plates on a quiet 0.9 V node.
* C_R then still loads the diodes but feeds nothing forward. It is built from
* top-level nets because the extracted sampler has no instance names to alter.
.subckt hortrack_no_replica vdd vss inp inn outp outn clk en trim5 trim4 trim3 trim2 trim1 trim0
+ gain5 gain4 gain3 gain2 gain1 gain0 quiet
xbias vdd vss en pbias nbias clock_high trim_ref hortrack_bias
xclock vdd vss clk en clock_high track hold mute mute_b hortrack_clock
xinput vdd vss inp inn gate_p gate_n pbias mute mute_b hortrack_input_buffer
xsampler vdd vss gate_p gate_n hold_p hold_n quiet quiet diode_p diode_n hortrack_sampler
xsteering vdd vss pbias track hold en gate_p gate_n hold_p hold_n diode_p diode_n hortrack_steering
xoutput vdd vss hold_p hold_n outp outn pbias en hortrack_output_buffer
xtrim vdd vss trim5 trim4 trim3 trim2 trim1 trim0 en trim_ref outp outn hortrack_trim
xgain_trim vdd vss gain5 gain4 gain3 gain2 gain1 gain0 en hold_p hold_n nbias outp outn
+ hortrack_gain_trim
.ends hortrack_no_replica

xcut vdd 0 cut_inp cut_inn cut_outp cut_outn clk en trim5 trim4 trim3 trim2 trim1 trim0
+ gain5 gain4 gain3 gain2 gain1 gain0 quiet hortrack_no_replica
vquiet quiet 0 0.9
rcut_p source_p cut_inp 1k
rcut_n source_n cut_inn 1k
xcut_load_p cut_outp 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1 m=1
xcut_load_n cut_outn 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1 m=1

* Copies of the p half's tail unit and track-side device, their terminals
* driven to the steering cell's own nets, give V_dsat without reading inside
* the cell, which the extraction renumbers
etail_gate copy_tail_gate 0 xdut.diode_p 0 1
etail_drain copy_tail_drain 0 xdut.xsteering.tail_p 0 1
xcopy_tail copy_tail_drain copy_tail_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1.5 W=100 nf=1
+ ad=29 as=29 pd=200.58 ps=200.58 nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
etrack_gate copy_track_gate 0 xdut.track 0 1
etrack_drain copy_track_drain 0 xdut.hold_p 0 1
etrack_source copy_track_source 0 xdut.xsteering.tail_p 0 1
xcopy_track copy_track_drain copy_track_gate copy_track_source 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=64 nf=1
+ ad=18.56 as=18.56 pd=128.58 ps=128.58 nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.control
ac dec 40 100k 3g
let gain = mag(v(outp) - v(outn))
meas ac gain_low find gain at=100k
meas ac gain_peak max gain
let level = gain_low / sqrt(2)
meas ac bandwidth when gain=$&level fall=1
let bandwidth_mhz = bandwidth / 1e6
let peaking_db = 20 * log10(gain_peak / gain_low)
print bandwidth_mhz peaking_db
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata track.txt gain

* follower gate-source ripple at 4.9 MHz, with and without the feedforward
let ripple = mag(v(xdut.gate_p) - v(xdut.hold_p))
let ripple_cut = mag(v(xcut.gate_p) - v(xcut.hold_p))
meas ac ripple_with find ripple at=4.9meg
meas ac ripple_without find ripple_cut at=4.9meg
let replica_ratio = ripple_without / ripple_with
print replica_ratio

* tail stack margins with the p input at its trough, in track
alter vsource_p dc=0.7
alter vsource_n dc=1.1
op
let tail_margin_v = v(xdut.xsteering.tail_p) - @m.xcopy_tail.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let track_margin_v = v(xdut.hold_p) - v(xdut.xsteering.tail_p) - @m.xcopy_track.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let stack_margin_v = tail_margin_v
if track_margin_v < tail_margin_v
  let stack_margin_v = track_margin_v
end
print tail_margin_v track_margin_v stack_margin_v
.endc
.end
