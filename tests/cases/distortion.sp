* known distortion through ngspice's fft: 1 V at bin 63 of 128, HD2 -60 dBc, HD3 -70 dBc
* Samples sit at 1 us + k 100 ns, as the thd bench's read instants do.
.param f0=4.921875meg
bsignal held 0 v=sin(2*pi*f0*time) + 1e-3*sin(2*2*pi*f0*time+0.3) + 3.1623e-4*sin(3*2*pi*f0*time+1.1)
rsignal held 0 1k
.tran 100n 13.7u 1u 1n
.control
set wr_singlescale
set wr_vecnames
set specwindow=none
option numdgt=10
run
linearize v(held)
fft v(held)
wrdata spectrum.txt mag(v(held))
* batch mode would run the netlist's analysis again after this block
quit
.endc
.end
