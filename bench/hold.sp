* hortrack hold-mode feedthrough: 1 us of track at 0.9 V, one hold edge, then a full-scale 4.9 MHz input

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
vclock clock_drive 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0)

* the input starts 100 ns after the hold edge
vsource_p source_p 0 sin(0.9 0.2 4.9meg 1.1u 0 0)
vsource_n source_n 0 sin(0.9 -0.2 4.9meg 1.1u 0 0)

.tran 0.1n 2.1u 0 0.5n

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata hold.txt v(source_p) v(source_n) v(outp) v(outn)
* batch mode would run the netlist's analysis again after this block
quit
.endc
.end
