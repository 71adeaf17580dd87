* hortrack noise in track mode, 1 kHz to 10 GHz, source resistors noiseless, plus 2kT/C_H

.include ../spice/hortrack.spice
.include fixture.spice

vsupply vdd 0 {vdd}
venable enable_drive 0 {vdd}
vclock clock_drive 0 {vdd}

vsource_p source_p 0 dc 0.9 ac 0.5
vsource_n source_n 0 dc 0.9 ac 0.5 180

.control
* the sources and the bench's drivers are not part of the macro
alter rsource_p noisy=0
alter rsource_n noisy=0
alter rclock noisy=0
alter renable noisy=0
alter rtrim0 noisy=0
alter rtrim1 noisy=0
alter rtrim2 noisy=0
alter rtrim3 noisy=0
alter rtrim4 noisy=0
alter rtrim5 noisy=0

* differential output, then outp alone, where the common-mode bias noise shows
echo noise_run differential
noise v(outp,outn) vsource_p dec 20 1k 10g 1
print all
echo noise_run single_ended
noise v(outp) vsource_p dec 20 1k 10g 1
print all
.endc
.end
