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

* Routes between cells, estimated from the macro floorplan in the datasheet
* (section Floorplan) until the macro is assembled. Lengths are Manhattan
* between the cells' ports. Metal3 and metal4 at minimum width come to about
* 0.086 and 0.076 fF/um over field in the kit's extraction rules, and metal5
* at 1.6 um to 0.088 fF/um.

* pins: to the input pair, and down the west edge and along the channel under
* the core to the replica capacitors' exits, on metal5 (284 and 278 um)
cwire_inp inp vss 25f
cwire_inn inn vss 24.5f

* gates: input pair to the core's gate bus over its west ring, and down the
* west channel to the steering cell, on metal4 (278 and 277 um)
cwire_gate_p gate_p vss 21.1f
cwire_gate_n gate_n vss 21f

* Hold nodes on metal3. hold_p leaves the core's west side, runs down to the
* channel under the core, past the steering cell and up the east side to the
* output pair, with a branch down to the gain trim (430 um). hold_n leaves
* the east side beside the output pair (243 um).
cwire_hold_p hold_p vss 37f
cwire_hold_n hold_n vss 20.9f

* The hold routes keep 9 um from the pin routes in the channel under the core
* and cross them once each, and they share the east channel 5 um apart. 4 fF
* from a pin to a hold node would read -54 dB of feedthrough.
ccouple_hold_p_inp inp hold_p 0.2f
ccouple_hold_p_inn inn hold_p 0.2f
ccouple_hold_n_inp inp hold_n 0.02f
ccouple_hold_n_inn inn hold_n 0.02f
ccouple_hold hold_p hold_n 0.5f

* the gate routes' run beside the pin routes in the same channel
ccouple_gate_p_inp inp gate_p 0.2f
ccouple_gate_p_inn inn gate_p 0.2f
ccouple_gate_n_inp inp gate_n 0.2f
ccouple_gate_n_inn inn gate_n 0.2f

* diodes: the core's bottom exits straight down to the steering cell (34 and 21 um)
cwire_diode_p diode_p vss 2.9f
cwire_diode_n diode_n vss 1.8f

* clock lines: clock cell to the steering cell's west side and to the input
* pair's south side (61, 60, 47 and 51 um)
cwire_track track vss 5.2f
cwire_hold hold vss 5.1f
cwire_mute mute vss 4.1f
cwire_mute_b mute_b vss 4.4f

* bias lines from the bias cell: pbias to the steering cell, both buffer pairs
* (427 um), nbias to the gain trim (54 um), trim_ref to the trim DAC (104 um)
* and clock_high to the clock cell (105 um)
cwire_pbias pbias vdd 36.7f
cwire_nbias nbias vss 4.6f
cwire_trim_ref trim_ref vdd 8.9f
cwire_clock_high clock_high vss 9f

* enable, one trunk past every cell (450 um)
cwire_en en vss 38.7f

* outputs: output pair to the east pins, with the trim DAC's and the gain
* trim's currents joining them (337 and 333 um)
cwire_outp outp vss 29f
cwire_outn outn vss 28.7f

.ends hortrack
