* hortrack THD: 63 cycles in 128 samples at 10 MS/s (4.921875 MHz), one held sample per hold phase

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
vclock clock_drive 0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)

* input common mode 0.9 V unless a record sets it
.param frequency=4.921875meg common=0.9
vsource_p source_p 0 sin({common} 0.2 {frequency} 0 0 0)
vsource_n source_n 0 sin({common} -0.2 {frequency} 0 0 0)

* The p-well to deep n-well junctions of the follower islands, two islands of
* 78.36 um2 and 36.22 um a side, with the PDK's pw2dn depletion charge in place
* of the linear 120 aF/um2 that the extraction puts on the hold nodes. Off
* unless junction=1. The kit's diode itself can't serve, because in a transient
* ngspice gives it about 18 times the charge of its small-signal capacitance,
* and a B-source ddt() adds 1.5 dB of THD of its own. So the charge drives a
* 1 pF capacitor and its current is mirrored onto the hold node.
.param junction=0 junction_area=156.72 junction_perimeter=72.44
.func junction_charge(v) {junction_area * sw_pw_dnw_cj * 1e-12 * (1 + 0.0016157 * (temper - 30))
+ * (0.58758 - 0.0025003 * (temper - 30)) / (1 - 0.33982)
+ * (1 - (1 - v / (0.58758 - 0.0025003 * (temper - 30))) ** (1 - 0.33982))
+ + junction_perimeter * 3.743e-16 * sw_func_pw_dnw_cj * (1 + 0.0008 * (temper - 30))
+ * (0.5348 - 0.001675 * (temper - 30)) / (1 - 0.23357)
+ * (1 - (1 - v / (0.5348 - 0.001675 * (temper - 30))) ** (1 - 0.23357))}
bcharge_p charge_p 0 v = junction_charge(v(xdut.hold_p, vdd)) / 1e-12
vcharge_p charge_p charge_cap_p 0
ccharge_p charge_cap_p 0 1p
fjunction_p xdut.hold_p vdd vcharge_p {junction}
bcharge_n charge_n 0 v = junction_charge(v(xdut.hold_n, vdd)) / 1e-12
vcharge_n charge_n charge_cap_n 0
ccharge_n charge_cap_n 0 1p
fjunction_n xdut.hold_n vdd vcharge_n {junction}
clinear_p xdut.hold_p vdd {-junction * 18.8e-15}
clinear_n xdut.hold_n vdd {-junction * 18.8e-15}

* Output is kept from the first read instant, 25 ns after the hold edge at
* 1.05 us, so linearize with the 100 ns step lands on each read instant.
* Keep the 0.5 ns maximum step. Against it, 0.75 ns moves the THD by 0.29 to
* 0.43 dB at slow_cold and sf_cold, and 1 ns moves the model bench's -6 dBFS
* run at fast_hot by 0.40 to 0.61 dB, where 0.1 dB was the bar.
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
