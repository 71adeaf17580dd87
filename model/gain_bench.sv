// Gain stimulus bench of the hortrack model, with the timing of the transistor gain deck

`timescale 1ps/1fs

module gain_bench;

  `include "hortrack_params.svh"
  `include "hortrack_stimulus.svh"

  localparam real READ = 75.1e-9;
  localparam int WARM = 4;

  real swing, cm;

  task automatic apply(input real v);
    inp = cm + v / 2.0;
    inn = cm - v / 2.0;
  endtask

  initial begin
    read_params();
    read_codes("gain bench", "gain");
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
