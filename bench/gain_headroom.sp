* hortrack gain trim headroom in track, over V_DS - V_dsat: the p half at its
* 0.7 V trough, where the p sense device's drain-source is smallest, and the
* n half at its 1.1 V peak, where the n tail's is

.include ../spice/hortrack.spice
.include fixture.spice

vsupply vdd 0 {vdd}
venable enable_drive 0 {vdd}
vclock clock_drive 0 {vdd}
vsource_p source_p 0 dc 0.7
vsource_n source_n 0 dc 1.1

.control
op
let pair_p_margin_v = abs(@m.xdut.xgain_trim.xmpp.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xgain_trim.xmpp.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let pair_n_margin_v = abs(@m.xdut.xgain_trim.xmpn.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xgain_trim.xmpn.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let tail_p_margin_v = abs(@m.xdut.xgain_trim.xmtp.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xgain_trim.xmtp.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let tail_n_margin_v = abs(@m.xdut.xgain_trim.xmtn.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xgain_trim.xmtn.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let load_p_margin_v = @m.xdut.xgain_trim.xmlp.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xgain_trim.xmlp.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let hold_p_v = v(xdut.hold_p)
let hold_n_v = v(xdut.hold_n)
print pair_p_margin_v pair_n_margin_v tail_p_margin_v tail_n_margin_v load_p_margin_v hold_p_v hold_n_v
* batch mode would run the netlist's analysis again after this block
quit
.endc
.end
