* hortrack noise in track mode, 1 kHz to 10 GHz, source resistors noiseless, plus 2kT/C_H

.include ../spice/hortrack.spice
.include fixture.spice

vsupply vdd 0 {vdd}
venable enable_drive 0 {vdd}
vclock clock_drive 0 {vdd}

vsource_p source_p 0 dc 0.9 ac 0.5
vsource_n source_n 0 dc 0.9 ac 0.5 180

* Probes across the nfets that can sit fully on in track, between nets that
* the drawn cells label, named after the schematic's devices. The kit gives
* such a device negative or undefined thermal noise and ngspice drops it from
* the total, so we bound it from 4kT g_on and the transfer of a unit current
* across it. Each probe stays silent (ac 0) except in its own ac run.
ixbias.xmenn      xdut.xbias.en_b 0 dc 0 ac 0
ixbias.xmsu5      xdut.xbias.kick 0 dc 0 ac 0
ixclock.xmenn     xdut.xclock.en_b 0 dc 0 ac 0
ixclock.xmrqn     xdut.xclock.hold_drive 0 dc 0 ac 0
ixclock.xmhd      xdut.hold 0 dc 0 ac 0
ixclock.xmtc      xdut.clock_high xdut.xclock.track_mid dc 0 ac 0
ixclock.xmtu      xdut.xclock.track_mid xdut.track dc 0 ac 0
ixclock.xmkba     xdut.xclock.track_b xdut.xclock.track_b_mid dc 0 ac 0
ixclock.xmkbb     xdut.xclock.track_b_mid 0 dc 0 ac 0
ixclock.xmdla     xdut.xclock.late xdut.xclock.late_mid dc 0 ac 0
ixclock.xmdlb     xdut.xclock.late_mid 0 dc 0 ac 0
ixclock.xmmdn     xdut.mute 0 dc 0 ac 0
ixclock.xmmcn     xdut.xclock.mute_b_mid 0 dc 0 ac 0
ixsteering.xmenn  xdut.xsteering.en_b 0 dc 0 ac 0
ixsteering.xmqmp  xdut.xsteering.pull_p 0 dc 0 ac 0
ixsteering.xmqmn  xdut.xsteering.pull_n 0 dc 0 ac 0
ixoutput.xm4p     xdut.pbias xdut.xoutput.source_gate_p dc 0 ac 0
ixoutput.xm4n     xdut.pbias xdut.xoutput.source_gate_n dc 0 ac 0
ixoutput.xm8      xdut.xoutput.en_b 0 dc 0 ac 0
ixtrim.xme2       xdut.xtrim.en_b 0 dc 0 ac 0
ixtrim.xme4       xdut.trim_ref xdut.xtrim.unit_gate dc 0 ac 0
ixtrim.xmd0b      xdut.xtrim.bit0_b 0 dc 0 ac 0
ixtrim.xmd0d      xdut.xtrim.bit0 0 dc 0 ac 0
ixtrim.xmd1b      xdut.xtrim.bit1_b 0 dc 0 ac 0
ixtrim.xmd1d      xdut.xtrim.bit1 0 dc 0 ac 0
ixtrim.xmd2b      xdut.xtrim.bit2_b 0 dc 0 ac 0
ixtrim.xmd2d      xdut.xtrim.bit2 0 dc 0 ac 0
ixtrim.xmd3b      xdut.xtrim.bit3_b 0 dc 0 ac 0
ixtrim.xmd3d      xdut.xtrim.bit3 0 dc 0 ac 0
ixtrim.xmd4b      xdut.xtrim.bit4_b 0 dc 0 ac 0
ixtrim.xmd4d      xdut.xtrim.bit4 0 dc 0 ac 0
ixtrim.xmd5b      xdut.xtrim.bit5_b 0 dc 0 ac 0
ixtrim.xmd5d      xdut.xtrim.bit5 0 dc 0 ac 0
ixgain_trim.xme2  xdut.xgain_trim.en_b 0 dc 0 ac 0
ixgain_trim.xmd0b xdut.xgain_trim.bit0_b 0 dc 0 ac 0
ixgain_trim.xmd0d xdut.xgain_trim.bit0 0 dc 0 ac 0
ixgain_trim.xmd1b xdut.xgain_trim.bit1_b 0 dc 0 ac 0
ixgain_trim.xmd1d xdut.xgain_trim.bit1 0 dc 0 ac 0
ixgain_trim.xmd2b xdut.xgain_trim.bit2_b 0 dc 0 ac 0
ixgain_trim.xmd2d xdut.xgain_trim.bit2 0 dc 0 ac 0
ixgain_trim.xmd3b xdut.xgain_trim.bit3_b 0 dc 0 ac 0
ixgain_trim.xmd3d xdut.xgain_trim.bit3 0 dc 0 ac 0
ixgain_trim.xmd4b xdut.xgain_trim.bit4_b 0 dc 0 ac 0
ixgain_trim.xmd4d xdut.xgain_trim.bit4 0 dc 0 ac 0
ixgain_trim.xmd5b xdut.xgain_trim.bit5_b 0 dc 0 ac 0
ixgain_trim.xmd5d xdut.xgain_trim.bit5 0 dc 0 ac 0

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
alter rgain0 noisy=0
alter rgain1 noisy=0
alter rgain2 noisy=0
alter rgain3 noisy=0
alter rgain4 noisy=0
alter rgain5 noisy=0

* differential output, then outp alone, where the common-mode bias noise shows
echo noise_run differential
noise v(outp,outn) vsource_p dec 20 1k 10g 1
print all
echo noise_run single_ended
noise v(outp) vsource_p dec 20 1k 10g 1
print all

* Fully on candidates, each with the nets on either side of its probe. They
* are every nfet whose gate can be high while its channel carries no dc current
* in track, at any corner and trim code: enable inverters, the clock's pull-downs
* and track pass pair, the transmission gates, the idle hold pull-down mirrors
* and both pull-downs of every trim and gain bit. Devices whose gate is low in
* track (enable pull-downs, hold-side drivers) are left out, and the sampler
* has no switch. The post script fails the run if the summary leaves a device
* undefined that no probe covers.
set candidates = ( xbias.xmenn "v(xdut.xbias.en_b)" 0
+ xbias.xmsu5 "v(xdut.xbias.kick)" 0
+ xclock.xmenn "v(xdut.xclock.en_b)" 0
+ xclock.xmrqn "v(xdut.xclock.hold_drive)" 0
+ xclock.xmhd "v(xdut.hold)" 0
+ xclock.xmtc "v(xdut.clock_high)" "v(xdut.xclock.track_mid)"
+ xclock.xmtu "v(xdut.xclock.track_mid)" "v(xdut.track)"
+ xclock.xmkba "v(xdut.xclock.track_b)" "v(xdut.xclock.track_b_mid)"
+ xclock.xmkbb "v(xdut.xclock.track_b_mid)" 0
+ xclock.xmdla "v(xdut.xclock.late)" "v(xdut.xclock.late_mid)"
+ xclock.xmdlb "v(xdut.xclock.late_mid)" 0
+ xclock.xmmdn "v(xdut.mute)" 0
+ xclock.xmmcn "v(xdut.xclock.mute_b_mid)" 0
+ xsteering.xmenn "v(xdut.xsteering.en_b)" 0
+ xsteering.xmqmp "v(xdut.xsteering.pull_p)" 0
+ xsteering.xmqmn "v(xdut.xsteering.pull_n)" 0
+ xoutput.xm4p "v(xdut.pbias)" "v(xdut.xoutput.source_gate_p)"
+ xoutput.xm4n "v(xdut.pbias)" "v(xdut.xoutput.source_gate_n)"
+ xoutput.xm8 "v(xdut.xoutput.en_b)" 0
+ xtrim.xme2 "v(xdut.xtrim.en_b)" 0
+ xtrim.xme4 "v(xdut.trim_ref)" "v(xdut.xtrim.unit_gate)"
+ xtrim.xmd0b "v(xdut.xtrim.bit0_b)" 0
+ xtrim.xmd0d "v(xdut.xtrim.bit0)" 0
+ xtrim.xmd1b "v(xdut.xtrim.bit1_b)" 0
+ xtrim.xmd1d "v(xdut.xtrim.bit1)" 0
+ xtrim.xmd2b "v(xdut.xtrim.bit2_b)" 0
+ xtrim.xmd2d "v(xdut.xtrim.bit2)" 0
+ xtrim.xmd3b "v(xdut.xtrim.bit3_b)" 0
+ xtrim.xmd3d "v(xdut.xtrim.bit3)" 0
+ xtrim.xmd4b "v(xdut.xtrim.bit4_b)" 0
+ xtrim.xmd4d "v(xdut.xtrim.bit4)" 0
+ xtrim.xmd5b "v(xdut.xtrim.bit5_b)" 0
+ xtrim.xmd5d "v(xdut.xtrim.bit5)" 0
+ xgain_trim.xme2 "v(xdut.xgain_trim.en_b)" 0
+ xgain_trim.xmd0b "v(xdut.xgain_trim.bit0_b)" 0
+ xgain_trim.xmd0d "v(xdut.xgain_trim.bit0)" 0
+ xgain_trim.xmd1b "v(xdut.xgain_trim.bit1_b)" 0
+ xgain_trim.xmd1d "v(xdut.xgain_trim.bit1)" 0
+ xgain_trim.xmd2b "v(xdut.xgain_trim.bit2_b)" 0
+ xgain_trim.xmd2d "v(xdut.xgain_trim.bit2)" 0
+ xgain_trim.xmd3b "v(xdut.xgain_trim.bit3_b)" 0
+ xgain_trim.xmd3d "v(xdut.xgain_trim.bit3)" 0
+ xgain_trim.xmd4b "v(xdut.xgain_trim.bit4_b)" 0
+ xgain_trim.xmd4d "v(xdut.xgain_trim.bit4)" 0
+ xgain_trim.xmd5b "v(xdut.xgain_trim.bit5_b)" 0
+ xgain_trim.xmd5d "v(xdut.xgain_trim.bit5)" 0 )

* The levels on either side of each probe from the operating point, then one
* ac run per probe: the transfer to the output, and the impedance across the
* probe, whose low-frequency value gives g_on. Five points a decade read the
* bound within 0.6% of twenty at every corner, and the output total within
* 0.001%.
set wr_singlescale
set wr_vecnames
option numdgt=10
alter vsource_p acmag=0
alter vsource_n acmag=0
op
set home = $curplot
let count = $#candidates / 3
let triple = 0
repeat $&count
  setplot $home
  let triple = triple + 1
  let first = 3 * triple - 2
  let second = 3 * triple - 1
  let third = 3 * triple
  set device = $candidates[$&first]
  set high = $candidates[$&second]
  set low = $candidates[$&third]
  let level_high = $high
  let level_low = $low
  echo fully_on_candidate $device $&level_high $&level_low
  alter i$device acmag=1
  ac dec 5 1k 10g
  let transfer = mag(v(outp,outn))^2
  let across = mag($high - $low)
  wrdata fully_on_{$device}.txt transfer across
  alter i$device acmag=0
  destroy
end
.endc
.end
