* hortrack channel: full-scale 1.1 MHz sine, 10 MS/s, 32 held samples after 1 us

.include ../spice/hortrack.spice
.include fixture.spice

vsupply vdd 0 {vdd}
venable enable_drive 0 {vdd}

* clk high is track; the falling edge at 50 ns of each period samples.
* It starts high, so the operating point after the run is a track point.
vclock clock_drive 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)

* 0.8 Vpp differential at 0.9 V, 1.1 MHz; the dc values put the p half at
* its trough for the operating point
vsource_p source_p 0 dc 0.7 sin(0.9 0.2 1.1meg 0 0 0)
vsource_n source_n 0 dc 1.1 sin(0.9 -0.2 1.1meg 0 0 0)

.tran 0.1n 4.3u 0 0.5n

* whole periods from 1 us to 4.2 us
.meas tran supply_amps avg i(vsupply) from=1u to=4.2u
.meas tran supply_ma param='abs(supply_amps)*1e3'

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* the expanded netlist, from which the post script counts the MOSFETs
listing expand > listing.txt

run
wrdata channel.txt v(source_p) v(source_n) v(outp) v(outn) v(clk)

op

* the steering pair's track-side gate level, for the datasheet
let clock_high_v = v(xdut.clock_high)
print clock_high_v
* batch mode would run the netlist's analysis again after this block
quit
.endc
.end
