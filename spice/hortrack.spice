* hortrack top cell: differential track-and-hold for the 10-bit SAR ADC

.subckt hortrack vdd vss inp inn outp outn clk en trim5 trim4 trim3 trim2 trim1 trim0
+ gain5 gain4 gain3 gain2 gain1 gain0

* bias, clock
xbias vdd vss en pbias nbias clock_high trim_ref hortrack_bias
xclock vdd vss clk en clock_high track hold mute mute_b hortrack_clock

* input follower pair
xinput vdd vss inp inn gate_p gate_n pbias mute mute_b hortrack_input_buffer

* sampler core and its tails
* pin_p is inp and pin_n is inn here. The replica capacitors cross the halves
* inside the core alone, so crossing them here as well would flip the feedforward.
xsampler vdd vss gate_p gate_n hold_p hold_n inp inn diode_p diode_n hortrack_sampler
xsteering vdd vss pbias track hold en gate_p gate_n hold_p hold_n diode_p diode_n hortrack_steering

* output follower pair and offset trim
xoutput vdd vss hold_p hold_n outp outn pbias en hortrack_output_buffer
xtrim vdd vss trim5 trim4 trim3 trim2 trim1 trim0 en trim_ref outp outn hortrack_trim

* gain trim, sensing the hold nodes and steering onto the output followers' sources
xgain_trim vdd vss gain5 gain4 gain3 gain2 gain1 gain0 en hold_p hold_n nbias outp outn
+ hortrack_gain_trim

* estimated wire loads between blocks, until the blocks are placed
cwire_inp inp vss 30f
cwire_inn inn vss 30f
cwire_gate_p gate_p vss 40f
cwire_gate_n gate_n vss 40f
cwire_track track vss 60f
cwire_hold hold vss 60f
cwire_mute mute vss 40f
cwire_mute_b mute_b vss 40f
cwire_pbias pbias vdd 60f
cwire_nbias nbias vss 40f
cwire_clock_high clock_high vss 30f
cwire_trim_ref trim_ref vdd 20f
cwire_outp outp vss 40f
cwire_outn outn vss 40f

* Gain trim hold routes. The sense pair sits midway between the core's hold
* ports, so each route is about 60 um of minimum metal3 (about 0.1 fF/um). Each
* runs beside its own input pin's route for at most 5 um (about 0.1 fF/um),
* because a longer run moves the held sample past 0.4 mV on a full-scale input
* step in hold (1.5 fF read 0.41 to 0.43 mV).
cwire_gain_hold_p hold_p vss 6f
cwire_gain_hold_n hold_n vss 6f
ccouple_gain_hold_p inp hold_p 0.5f
ccouple_gain_hold_n inn hold_n 0.5f

* Hold and diode routes outside the drawn core, from the floorplan: steering
* cell under the core, each output follower beside its own hold port. hold_p
* leaves the core's top left corner and runs about 150 um down its left side
* to the steering cell, hold_n leaves the bottom right corner about 35 um from
* it, and each reaches its follower in about 15 um. The diode nets leave the
* core's bottom edge on metal5 about 25 um from the tail row. Metal3 at
* minimum width over field is about 0.1 fF/um in the kit's extraction rules.
cwire_hold_p hold_p vss 16.5f
cwire_hold_n hold_n vss 5f
cwire_diode_p diode_p vss 2.5f
cwire_diode_n diode_n vss 2.5f

.ends hortrack
