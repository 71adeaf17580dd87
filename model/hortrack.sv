// Real-number model of the hortrack track-and-hold, for mixed-signal runs of the
// SAR ADC. Each half chains an input buffer, a sampler that tracks onto its hold
// capacitor while clk is high and holds from the falling edge, and an output
// buffer, each a fifth-order polynomial of its own half around its operating
// point with a single pole. The sampler keeps the gate at an instant that moves
// with its level, plus signed terms along the gate's curvature and in its
// slope's square, 6-bit trim DACs add an offset (trim) and a share of the held
// differential voltage (gain) at the outputs, and en low drives both outputs to 0 V.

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
  input logic trim0,
  input logic gain5,
  input logic gain4,
  input logic gain3,
  input logic gain2,
  input logic gain1,
  input logic gain0
);

  `include "hortrack_params.svh"

  localparam real PI = 3.14159265358979323846;

  real input_gain, track_gain, output_gain;
  real gate_p, gate_n, slope_p, slope_n, curve_p, curve_n, hold_p, hold_n, outbuf_p, outbuf_n;
  realtime gate_time;
  real trim_volts, gain_factor;
  bit settled;

  function automatic real poly(int block, int half, real u);
    real d, d2;
    d = u - x0[block][half];
    d2 = d * d;
    return terms[block][half][0] + terms[block][half][1] * d + terms[block][half][2] * d2
        + terms[block][half][3] * d2 * d + terms[block][half][4] * d2 * d2
        + terms[block][half][5] * d2 * d2 * d;
  endfunction

  // Exact update factor of a single pole over one step
  function automatic real lag(real pole);
    return 1.0 - $exp(-2.0 * PI * pole * step_s);
  endfunction

  function automatic real gain_sum;
    return gain_mid + gain5 * gain_weight[5] + gain4 * gain_weight[4]
        + gain3 * gain_weight[3] + gain2 * gain_weight[2] + gain1 * gain_weight[1]
        + gain0 * gain_weight[0];
  endfunction

  // The output followers, with the gain DAC's share of the held
  // differential voltage on their sources
  task automatic drive(input real gain);
    real share;
    share = gain_factor * (hold_p - hold_n) / 2.0;
    outbuf_p = outbuf_p + (poly(OUTPUT, P, hold_p) + share - outbuf_p) * gain;
    outbuf_n = outbuf_n + (poly(OUTPUT, N, hold_n) - share - outbuf_n) * gain;
  endtask

  task automatic settle;
    gain_factor = gain_sum();
    gate_p = poly(INPUT, P, inp);
    gate_n = poly(INPUT, N, inn);
    slope_p = 0.0;
    slope_n = 0.0;
    curve_p = 0.0;
    curve_n = 0.0;
    hold_p = clk === 1'b0 ? poly(HELD, P, gate_p) : poly(TRACK, P, gate_p);
    hold_n = clk === 1'b0 ? poly(HELD, N, gate_n) : poly(TRACK, N, gate_n);
    gate_time = $realtime;
    drive(1.0);
  endtask

  task automatic advance;
    real step_p, step_n;
    step_p = (poly(INPUT, P, inp) - gate_p) * input_gain;
    step_n = (poly(INPUT, N, inn) - gate_n) * input_gain;
    gate_p = gate_p + step_p;
    gate_n = gate_n + step_n;
    curve_p = (step_p / step_s - slope_p) / step_s;
    curve_n = (step_n / step_s - slope_n) / step_s;
    slope_p = step_p / step_s;
    slope_n = step_n / step_s;
    gate_time = $realtime;
    if (clk === 1'b1) begin
      hold_p = hold_p + (poly(TRACK, P, gate_p) - hold_p) * track_gain;
      hold_n = hold_n + (poly(TRACK, N, gate_n) - hold_n) * track_gain;
    end
    drive(output_gain);
  endtask

  // Gate kept by one half at a falling edge now: the gate extrapolated along
  // its slope to the sampling instant, with the slope's square and the lag
  // along the curvature. The extrapolation starts from the gate's last
  // update, so the result does not depend on whether that update ran before
  // or after the edge in the same time step.
  function automatic real kept(int half, real gate, real slope, real curvature);
    real d, instant, lag2;
    d = gate - x0[HELD][half];
    instant = delay[half][0] + delay[half][1] * d + delay[half][2] * d**2;
    lag2 = curve[half][0] + curve[half][1] * d + curve[half][2] * d**2;
    return gate + slope * (instant + ($realtime - gate_time) / 1s) + slope2[half] * slope**2
        + curvature * lag2;
  endfunction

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
    settle();
    settled = 1;

    forever begin
      #(step_s * 1s);
      advance();
    end
  end

  always @(negedge clk)
    if (settled) begin
      hold_p = poly(HELD, P, kept(P, gate_p, slope_p, curve_p));
      hold_n = poly(HELD, N, kept(N, gate_n, slope_n, curve_n));
    end

  // Gain DAC, whose share reaches the outputs through the output pole
  always @(gain5, gain4, gain3, gain2, gain1, gain0, settled)
    gain_factor = gain_sum();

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
