// Real-number model of the hortrack track-and-hold, for mixed-signal runs of the
// SAR ADC. Each half chains an input buffer, a sampler that tracks onto its hold
// capacitor while clk is high and holds from the falling edge, and an output
// buffer, each a cubic around its own operating point with a single pole. A 6-bit
// trim DAC adds a differential offset at the outputs, and en low drives both
// outputs to 0 V.

`timescale 1ps/1fs

module hortrack (
  // vdd and vss keep the netlist's pin list and are not used. The outputs are
  // absolute voltages, not referred to vss.
  input real vdd,
  input real vss,
  input real inp,
  input real inn,
  output real outp,
  output real outn,
  input logic clk,
  input logic en,
  input logic trim5,
  input logic trim4,
  input logic trim3,
  input logic trim2,
  input logic trim1,
  input logic trim0
);

  `include "hortrack_params.svh"

  localparam real PI = 3.14159265358979323846;

  real input_gain, track_gain, output_gain;
  real gate_p, gate_n, hold_p, hold_n, outbuf_p, outbuf_n;
  real trim_volts;
  bit settled;

  function automatic real poly(int block, real u);
    real d;
    d = u - x0[block];
    return y0[block] + a1[block] * d + a2[block] * d**2 + a3[block] * d**3;
  endfunction

  // Exact update factor of a single pole over one step
  function automatic real lag(real pole);
    return 1.0 - $exp(-2.0 * PI * pole * step_s);
  endfunction

  task automatic settle(input real in, output real gate, output real hold, output real outbuf);
    gate = poly(INPUT, in);
    hold = clk === 1'b0 ? poly(HELD, gate) : poly(TRACK, gate);
    outbuf = poly(OUTPUT, hold);
  endtask

  task automatic advance(input real in, inout real gate, inout real hold, inout real outbuf);
    gate = gate + (poly(INPUT, in) - gate) * input_gain;
    if (clk === 1'b1)
      hold = hold + (poly(TRACK, gate) - hold) * track_gain;
    outbuf = outbuf + (poly(OUTPUT, hold) - outbuf) * output_gain;
  endtask

  initial begin
    read_params();
    if (step_s < 1e-15)
      $fatal(1, "hortrack: step_s %g s is below the 1 fs time precision", step_s);
    input_gain = lag(pole_hz[INPUT]);
    track_gain = lag(pole_hz[TRACK]);
    output_gain = lag(pole_hz[OUTPUT]);

    // Start settled at the first inputs. The #0 lets the bench make its own
    // assignments at time 0 first.
    #0;
    settle(inp, gate_p, hold_p, outbuf_p);
    settle(inn, gate_n, hold_n, outbuf_n);
    settled = 1;

    forever begin
      #(step_s * 1s);
      advance(inp, gate_p, hold_p, outbuf_p);
      advance(inn, gate_n, hold_n, outbuf_n);
    end
  end

  // The held value depends only on the gate at the edge
  always @(negedge clk)
    if (settled) begin
      hold_p = poly(HELD, gate_p);
      hold_n = poly(HELD, gate_n);
    end

  // Trim DAC
  always @(trim5, trim4, trim3, trim2, trim1, trim0, settled)
    trim_volts = trim_offset + trim5 * trim_weight[5] + trim4 * trim_weight[4]
        + trim3 * trim_weight[3] + trim2 * trim_weight[2] + trim1 * trim_weight[1]
        + trim0 * trim_weight[0];

  // The state keeps running while en is low, so the outputs come back at
  // once, without the circuit's bias start-up.
  assign outp = en === 1'b1 ? outbuf_p + trim_volts / 2.0 : 0.0;
  assign outn = en === 1'b1 ? outbuf_n - trim_volts / 2.0 : 0.0;

endmodule
