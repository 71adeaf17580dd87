// Trim stimulus bench of the hortrack model, with the timing of the transistor offset deck

`timescale 1ps/1fs

module offset_bench;

  `include "hortrack_params.svh"
  `include "hortrack_stimulus.svh"

  localparam real READ = 75.1e-9;
  localparam int WARM = 4;
  localparam int FIRST = WARM + 2;

  real swing, offset, cm;
  int codes[$];

  task automatic apply(input real v);
    inp = cm + (offset + v) / 2.0;
    inn = cm - (offset + v) / 2.0;
  endtask

  task automatic wait_until(input int period, input real time_in_period);
    #((period * PERIOD + time_in_period) * 1s - $realtime);
  endtask

  task automatic read_codes;
    string text, field, rest;
    int start, code;
    if (!$value$plusargs("codes=%s", text))
      $fatal(1, "offset bench: +codes=LIST is missing");
    start = 0;
    for (int i = 0; i <= text.len(); i++)
      if (i == text.len() || text.substr(i, i) == ",") begin
        field = text.substr(start, i - 1);
        if ($sscanf(field, "%d%s", code, rest) != 1 || code < 0 || code > 63)
          $fatal(1, "offset bench: trim code '%s' is not 0 to 63", field);
        codes.push_back(code);
        start = i + 1;
      end
  endtask

  initial begin
    read_params();
    read_codes();
    swing = plusarg_number("swing", 0.2);
    offset = plusarg_number("offset", 0.0);
    cm = plusarg_number("cm", 0.9);

    vdd = 3.3;
    vss = 0.0;
    en = 1;
    gain = $rtoi(plusarg_number("gain", 32));
    trim = codes[0];
    apply(swing);
    fork
      clock();
    join_none

    // gain pair at the first code
    wait_until(WARM, READ);
    $display("held_plus = %.12e", outp - outn);
    wait_until(WARM + 1, 1e-9);
    apply(-swing);
    wait_until(WARM + 1, READ);
    $display("held_minus = %.12e", outp - outn);
    wait_until(WARM + 2, 1e-9);
    apply(0.0);

    // one code a period, input shorted
    foreach (codes[k]) begin
      if (k > 0) begin
        wait_until(FIRST + k, 10e-9);
        trim = codes[k];
      end
      wait_until(FIRST + k, READ);
      $display("held_%0d = %.12e", k, outp - outn);
    end
    $finish(0);
  end

endmodule
