// Trim stimulus bench of the hortrack model, with the timing of the transistor offset deck

`timescale 1ps/1fs

module offset_bench;

  `include "hortrack_params.svh"
  `include "hortrack_stimulus.svh"

  localparam real READ = 75.1e-9;
  localparam int WARM = 4;
  localparam int FIRST = WARM + 2;

  real swing, offset, cm;

  task automatic apply(input real v);
    inp = cm + (offset + v) / 2.0;
    inn = cm - (offset + v) / 2.0;
  endtask

  initial begin
    read_params();
    read_codes("offset bench", "trim");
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
