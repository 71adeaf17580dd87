* hortrack start-up: 10 us supply ramp with en high, then en low and high again

.include ../spice/hortrack.spice
.include fixture.spice

* the clock pin rests high (track) and follows the supply
vsupply vdd 0 pwl(0 0 10u {vdd})
vclock clock_drive 0 pwl(0 0 10u {vdd})
venable enable_drive 0 pwl(0 0 10u {vdd} 24u {vdd} 24.001u 0 30u 0 30.001u {vdd})

vsource_p source_p 0 0.9
vsource_n source_n 0 0.9

.tran 1n 40u 0 5n

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
let supply = i(vsupply)
wrdata startup.txt supply
* batch mode would run the netlist's analysis again after this block
quit
.endc
.end
