// hortrack model instance and the 10 MS/s clock, for a stimulus bench's module body

localparam real PERIOD = 100e-9;

real vdd, vss, inp, inn, outp, outn;
logic clk, en;
logic [5:0] trim, gain;

hortrack dut (
  .vdd, .vss, .inp, .inn, .outp, .outn, .clk, .en,
  .trim5(trim[5]), .trim4(trim[4]), .trim3(trim[3]),
  .trim2(trim[2]), .trim1(trim[1]), .trim0(trim[0]),
  .gain5(gain[5]), .gain4(gain[4]), .gain3(gain[3]),
  .gain2(gain[2]), .gain1(gain[1]), .gain0(gain[0])
);

// track in the first half of each period
task automatic clock;
  forever begin
    clk = 1;
    #(PERIOD / 2.0 * 1s) clk = 0;
    #(PERIOD / 2.0 * 1s);
  end
endtask

task automatic wait_until(input int period, input real time_in_period);
  #((period * PERIOD + time_in_period) * 1s - $realtime);
endtask

// +codes=LIST, comma-separated codes of 0 to 63, into codes
int codes[$];

task automatic read_codes(input string bench, input string what);
  string text, field, rest;
  int start, code;
  if (!$value$plusargs("codes=%s", text))
    $fatal(1, "%s: +codes=LIST is missing", bench);
  start = 0;
  for (int i = 0; i <= text.len(); i++)
    if (i == text.len() || text.substr(i, i) == ",") begin
      field = text.substr(start, i - 1);
      if ($sscanf(field, "%d%s", code, rest) != 1 || code < 0 || code > 63)
        $fatal(1, "%s: %s code '%s' is not 0 to 63", bench, what, field);
      codes.push_back(code);
      start = i + 1;
    end
endtask
