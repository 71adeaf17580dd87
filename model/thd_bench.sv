// THD stimulus bench of the hortrack model

`timescale 1ps/1fs

module thd_bench;

  `include "hortrack_params.svh"
  `include "hortrack_stimulus.svh"

  localparam real PI = 3.14159265358979323846;

  real frequency, amplitude, cm, first, code, gain_code, count;
  string out;
  int file;

  // sine input at every model step
  task automatic drive;
    real half_swing;
    forever begin
      half_swing = amplitude / 2.0 * $sin(2.0 * PI * frequency * $realtime / 1s);
      inp = cm + half_swing;
      inn = cm - half_swing;
      #(step_s * 1s);
    end
  endtask

  initial begin
    read_params();
    if (!$test$plusargs("frequency="))
      $fatal(1, "thd bench: +frequency=HZ is missing");
    if (!$value$plusargs("out=%s", out) || out == "")
      $fatal(1, "thd bench: +out=PATH is missing");
    frequency = plusarg_number("frequency", 0.0);
    amplitude = plusarg_number("amplitude", 0.4);
    cm = plusarg_number("cm", 0.9);
    first = plusarg_number("first", 1.0751e-6);
    code = plusarg_number("code", 32);
    gain_code = plusarg_number("gain", 32);
    count = plusarg_number("count", 128);
    if (code != $rtoi(code) || code < 0 || code > 63)
      $fatal(1, "thd bench: trim code %g is not 0 to 63", code);
    if (gain_code != $rtoi(gain_code) || gain_code < 0 || gain_code > 63)
      $fatal(1, "thd bench: gain code %g is not 0 to 63", gain_code);
    if (count != $rtoi(count) || count < 1)
      $fatal(1, "thd bench: sample count %g is not a positive integer", count);
    file = $fopen(out, "w");
    if (file == 0)
      $fatal(1, "thd bench: can't write %s", out);

    vdd = 3.3;
    vss = 0.0;
    en = 1;
    trim = $rtoi(code);
    gain = $rtoi(gain_code);
    fork
      clock();
      drive();
    join_none

    // held samples
    #(first * 1s);
    repeat ($rtoi(count)) begin
      $fwrite(file, "%.12e %.12e\n", $realtime / 1s, outp - outn);
      #(PERIOD * 1s);
    end
    $fclose(file);
    $finish(0);
  end

endmodule
