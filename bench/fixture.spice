* Macro, source resistors, enable, trim code and loads shared by the benches

xdut vdd 0 inp inn outp outn clk en trim5 trim4 trim3 trim2 trim1 trim0
+ gain5 gain4 gain3 gain2 gain1 gain0 hortrack

* 1 kOhm sources, kit resistors would add their own noise and corners
rsource_p source_p inp 1k
rsource_n source_n inn 1k

* clock and enable from 50 Ohm drivers
rclock clock_drive clk 50
renable enable_drive en 50

* trim pins through 1 kOhm, mid-scale unless a bench sets the bits
.param bit5=1 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0
vtrim5 trim5_drive 0 {vdd*bit5}
rtrim5 trim5_drive trim5 1k
vtrim4 trim4_drive 0 {vdd*bit4}
rtrim4 trim4_drive trim4 1k
vtrim3 trim3_drive 0 {vdd*bit3}
rtrim3 trim3_drive trim3 1k
vtrim2 trim2_drive 0 {vdd*bit2}
rtrim2 trim2_drive trim2 1k
vtrim1 trim1_drive 0 {vdd*bit1}
rtrim1 trim1_drive trim1 1k
vtrim0 trim0_drive 0 {vdd*bit0}
rtrim0 trim0_drive trim0 1k

* gain pins through 1 kOhm, a code from 0 to 63, mid-scale unless a bench sets it
.param gain=32
vgain5 gain5_drive 0 {vdd*(floor(gain/32) - 2*floor(gain/64))}
rgain5 gain5_drive gain5 1k
vgain4 gain4_drive 0 {vdd*(floor(gain/16) - 2*floor(gain/32))}
rgain4 gain4_drive gain4 1k
vgain3 gain3_drive 0 {vdd*(floor(gain/8) - 2*floor(gain/16))}
rgain3 gain3_drive gain3 1k
vgain2 gain2_drive 0 {vdd*(floor(gain/4) - 2*floor(gain/8))}
rgain2 gain2_drive gain2 1k
vgain1 gain1_drive 0 {vdd*(floor(gain/2) - 2*floor(gain/4))}
rgain1 gain1_drive gain1 1k
vgain0 gain0_drive 0 {vdd*(gain - 2*floor(gain/2))}
rgain0 gain0_drive gain0 1k

* SAR capacitor DAC stand-in, 2 pF of kit MIM per side
xload_p outp 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1 m=1
xload_n outn 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1 m=1
