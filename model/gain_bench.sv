// Gain stimulus bench of the hortrack model, with the timing of the transistor gain deck

`timescale 1ps/1fs

module gain_bench;

  `include "hortrack_params.svh"
  `include "hortrack_stimulus.svh"

  localparam real READ = 75.1e-9;
  localparam int WARM = 4;

  real swing, cm;
  int codes[$];

  task automatic apply(input real v);
    inp = cm + v / 2.0;
    inn = cm - v / 2.0;
  endtask

  task automatic wait_until(input int period, input real time_in_period);
    #((period * PERIOD + time_in_period) * 1s - $realtime);
  endtask

  task automatic read_codes;
    string text, field, rest;
    int start, code;
    if (!$value$plusargs("codes=%s", text))
      $fatal(1, "gain bench: +codes=LIST is missing");
    start = 0;
    for (int i = 0; i <= text.len(); i++)
      if (i == text.len() || text.substr(i, i) == ",") begin
        field = text.substr(start, i - 1);
        if ($sscanf(field, "%d%s", code, rest) != 1 || code < 0 || code > 63)
          $fatal(1, "gain bench: gain code '%s' is not 0 to 63", field);
        codes.push_back(code);
        start = i + 1;
      end
  endtask

  initial begin
    read_params();
    read_codes();
    swing = plusarg_number("swing", 0.3);
    cm = plusarg_number("cm", 0.9);

    vdd = 3.3;
    vss = 0.0;
    en = 1;
    trim = 32;
    gain = codes[0];
    apply(-swing);
    fork
      clock();
    join_none

    // two periods a code, at +swing and -swing differential
    foreach (codes[k]) begin
      wait_until(WARM + 2 * k, 1e-9);
      apply(swing);
      wait_until(WARM + 2 * k, 10e-9);
      gain = codes[k];
      wait_until(WARM + 2 * k, READ);
      $display("plus_%0d = %.12e", k, outp - outn);
      wait_until(WARM + 2 * k + 1, 1e-9);
      apply(-swing);
      wait_until(WARM + 2 * k + 1, READ);
      $display("minus_%0d = %.12e", k, outp - outn);
    end
    $finish(0);
  end

endmodule
