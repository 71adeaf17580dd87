* top cell excerpt for the wire-estimate cases of the model's block runs

.subckt hortrack vdd vss inp inn outp outn clk en trim5 trim4 trim3 trim2 trim1 trim0
+ gain5 gain4 gain3 gain2 gain1 gain0
xgain_trim vdd vss gain5 gain4 gain3 gain2 gain1 gain0 en hold_p hold_n pbias outp outn
+ hortrack_gain_trim
cwire_inp inp vss 30f
cwire_pbias pbias vdd 60f
cwire_gain_hold_p hold_p vss 6f
ccouple_gain_hold_p inp hold_p 1.5f
cwire_hold_p hold_p vss 16.5f
cwire_hold_n hold_n vss 5f
.ends hortrack
