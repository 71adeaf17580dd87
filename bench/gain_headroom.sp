* hortrack gain trim headroom, V_DS over V_dsat of the sense pair, its tails and the diode loads

.include ../spice/hortrack.spice
.include fixture.spice

vsupply vdd 0 {vdd}
venable enable_drive 0 {vdd}
vclock clock_drive 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)

* The p half sits at its 0.7 V trough, where the p sense device's
* drain-source is smallest, and the n half at its 1.1 V peak, where the n
* tail's is. The held levels sit 50 to 100 mV under the track levels, which
* costs the sense pair room, so both are read: track 1 ns before the third
* hold edge, held 25 ns after it.
vsource_p source_p 0 dc 0.7
vsource_n source_n 0 dc 1.1

.control
save v(xdut.hold_p) v(xdut.hold_n)
+ @m.xdut.xgain_trim.xmpp.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xgain_trim.xmpp.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
+ @m.xdut.xgain_trim.xmpn.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xgain_trim.xmpn.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
+ @m.xdut.xgain_trim.xmtp.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xgain_trim.xmtp.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
+ @m.xdut.xgain_trim.xmtn.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xgain_trim.xmtn.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
+ @m.xdut.xgain_trim.xmlp.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xgain_trim.xmlp.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
+ @m.xdut.xgain_trim.xmln.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xgain_trim.xmln.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
tran 0.1n 300n 0 0.5n

let pair_p = abs(@m.xdut.xgain_trim.xmpp.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xgain_trim.xmpp.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let pair_n = abs(@m.xdut.xgain_trim.xmpn.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xgain_trim.xmpn.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let tail_p = abs(@m.xdut.xgain_trim.xmtp.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xgain_trim.xmtp.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let tail_n = abs(@m.xdut.xgain_trim.xmtn.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xgain_trim.xmtn.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let load_p = @m.xdut.xgain_trim.xmlp.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xgain_trim.xmlp.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let load_n = @m.xdut.xgain_trim.xmln.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xgain_trim.xmln.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let hold_p = v(xdut.hold_p)
let hold_n = v(xdut.hold_n)

* track, then held
meas tran track_pair_p_margin_v find pair_p at=249n
meas tran track_pair_n_margin_v find pair_n at=249n
meas tran track_tail_p_margin_v find tail_p at=249n
meas tran track_tail_n_margin_v find tail_n at=249n
meas tran track_load_p_margin_v find load_p at=249n
meas tran track_load_n_margin_v find load_n at=249n
meas tran track_hold_p_v find hold_p at=249n
meas tran track_hold_n_v find hold_n at=249n
meas tran held_pair_p_margin_v find pair_p at=275n
meas tran held_pair_n_margin_v find pair_n at=275n
meas tran held_tail_p_margin_v find tail_p at=275n
meas tran held_tail_n_margin_v find tail_n at=275n
meas tran held_load_p_margin_v find load_p at=275n
meas tran held_load_n_margin_v find load_n at=275n
meas tran held_hold_p_v find hold_p at=275n
meas tran held_hold_n_v find hold_n at=275n

* least of the twelve, the figure of the corner
let least_margin_v = track_pair_p_margin_v
if track_pair_n_margin_v < least_margin_v
  let least_margin_v = track_pair_n_margin_v
end
if track_tail_p_margin_v < least_margin_v
  let least_margin_v = track_tail_p_margin_v
end
if track_tail_n_margin_v < least_margin_v
  let least_margin_v = track_tail_n_margin_v
end
if track_load_p_margin_v < least_margin_v
  let least_margin_v = track_load_p_margin_v
end
if track_load_n_margin_v < least_margin_v
  let least_margin_v = track_load_n_margin_v
end
if held_pair_p_margin_v < least_margin_v
  let least_margin_v = held_pair_p_margin_v
end
if held_pair_n_margin_v < least_margin_v
  let least_margin_v = held_pair_n_margin_v
end
if held_tail_p_margin_v < least_margin_v
  let least_margin_v = held_tail_p_margin_v
end
if held_tail_n_margin_v < least_margin_v
  let least_margin_v = held_tail_n_margin_v
end
if held_load_p_margin_v < least_margin_v
  let least_margin_v = held_load_p_margin_v
end
if held_load_n_margin_v < least_margin_v
  let least_margin_v = held_load_n_margin_v
end
print least_margin_v
quit
.endc
.end
