* hortrack settling: full-scale steps 1 ns after a hold edge and 1 ns after a track edge, both directions

.include ../spice/hortrack.spice
.include fixture.spice

vsupply vdd 0 {vdd}
venable enable_drive 0 {vdd}
vclock clock_drive 0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)

* -0.4 V differential until 1.551 us, +0.4 V until 3.051 us, -0.4 V until
* 3.201 us, +0.4 V until 3.301 us, then -0.4 V, each step with a 1 ns edge.
* The first two land 1 ns after a hold edge, the last two 1 ns after a track
* edge, where the replica branch carries the step's charging current.
vsource_p source_p 0 pwl(0 0.7 1.551u 0.7 1.552u 1.1 3.051u 1.1 3.052u 0.7
+ 3.201u 0.7 3.202u 1.1 3.301u 1.1 3.302u 0.7)
vsource_n source_n 0 pwl(0 1.1 1.551u 1.1 1.552u 0.7 3.051u 0.7 3.052u 1.1
+ 3.201u 1.1 3.202u 0.7 3.301u 0.7 3.302u 1.1)

* differential output as one node for the measures
bheld held 0 v=v(outp)-v(outn)

.tran 0.1n 3.4u 0 0.5n

* references after a long stay at each level
.meas tran low_settled find v(held) at=1.4751u
.meas tran high_settled find v(held) at=2.9751u

* the sample being held while the input steps must not move
.meas tran rise_during find v(held) at=1.5751u
.meas tran fall_during find v(held) at=3.0751u

* the first sample after each step
.meas tran rise_after find v(held) at=1.6751u
.meas tran fall_after find v(held) at=3.1751u

* the samples after the steps in track
.meas tran track_rise_after find v(held) at=3.2751u
.meas tran track_fall_after find v(held) at=3.3751u

.meas tran rise_error_mv param='abs(rise_after-high_settled)*1e3'
.meas tran fall_error_mv param='abs(fall_after-low_settled)*1e3'
.meas tran track_rise_error_mv param='abs(track_rise_after-high_settled)*1e3'
.meas tran track_fall_error_mv param='abs(track_fall_after-low_settled)*1e3'
.meas tran rise_hold_mv param='abs(rise_during-low_settled)*1e3'
.meas tran fall_hold_mv param='abs(fall_during-high_settled)*1e3'
.meas tran acquisition_mv param='max(max(rise_error_mv,fall_error_mv),max(track_rise_error_mv,track_fall_error_mv))'
.meas tran hold_step_mv param='max(rise_hold_mv,fall_hold_mv)'
.meas tran error_mv param='max(acquisition_mv,hold_step_mv)'

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata settle.txt v(held) v(source_p) v(source_n) v(clk)
* batch mode would run the netlist's analysis again after this block
quit
.endc
.end
