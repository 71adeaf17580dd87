* hortrack THD: 63 cycles in 128 samples at 10 MS/s (4.921875 MHz), one held sample per hold phase

.include ../spice/hortrack.spice
.include fixture.spice

vsupply vdd 0 {vdd}
venable enable_drive 0 {vdd}
vclock clock_drive 0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)

.param frequency=4.921875meg
vsource_p source_p 0 sin(0.9 0.2 {frequency} 0 0 0)
vsource_n source_n 0 sin(0.9 -0.2 {frequency} 0 0 0)

* Output is kept from the first read instant, 25 ns after the hold edge at
* 1.05 us, so linearize with the 100 ns step lands on each read instant.
.tran 100n 13.7751u 1.0751u 0.5n

.control
set wr_singlescale
set wr_vecnames
set specwindow=none
option numdgt=10
run
let held = v(outp) - v(outn)
linearize held
fft held
wrdata spectrum.txt mag(held)
rusage all
* batch mode would run the netlist's analysis again after this block
quit
.endc
.end
