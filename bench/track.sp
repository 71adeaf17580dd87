* hortrack track-mode response: clock held in track, differential 1 V ac at the sources

.include ../spice/hortrack.spice
.include fixture.spice

vsupply vdd 0 {vdd}
venable enable_drive 0 {vdd}
vclock clock_drive 0 {vdd}

vsource_p source_p 0 dc 0.9 ac 0.5
vsource_n source_n 0 dc 0.9 ac 0.5 180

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

* follower gate-source ripple at 4.9 MHz, then again with the replica capacitors
* cut to 1 aF, which leaves C_H's charging current to the follower
let ripple = mag(v(xdut.gate_p) - v(xdut.hold_p))
meas ac ripple_with find ripple at=4.9meg
set with = $&ripple_with
alter c.xdut.xsampler.xcrp1.c1 1e-18
alter c.xdut.xsampler.xcrp2.c1 1e-18
alter c.xdut.xsampler.xcrn1.c1 1e-18
alter c.xdut.xsampler.xcrn2.c1 1e-18
ac lin 1 4.9meg 4.9meg
let ripple_cut = mag(v(xdut.gate_p) - v(xdut.hold_p))
let replica_ratio = ripple_cut / $with
print replica_ratio

* tail stack margins with the p input at its trough, in track
alter vsource_p dc=0.7
alter vsource_n dc=1.1
op
let tail_margin_v = @m.xdut.xsteering.xmtp1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xsteering.xmtp1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let track_margin_v = @m.xdut.xsteering.xmstp.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xsteering.xmstp.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
print tail_margin_v track_margin_v
.endc
.end
