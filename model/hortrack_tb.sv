// Self-checking testbench of the hortrack model

`timescale 1ps/1fs

module hortrack_tb;

  `include "hortrack_params.svh"

  localparam real CM = 0.9;

  // Settled values must agree within 1 uV, far below the 10-bit LSB. Every
  // read comes 25 ns or more after the last change that should move the
  // output, in which a pole of 100 MHz or faster (checked first) takes a 1 V
  // step down to 0.15 uV.
  localparam real TOLERANCE = 1e-6;
  localparam real SLOWEST_POLE = 100e6;

  real vdd, vss, inp, inn, outp, outn;
  logic clk, en;
  logic [5:0] trim, gain;

  int checks, missed;
  int live_steps, live_misses, off_steps, off_misses;

  // Trim and gain codes at which the block runs fitted the output terms
  // (bench/blocks.tcl's code and gain_code), from +fit_trim and +fit_gain
  logic [5:0] fit_trim, fit_gain;

  hortrack dut (
    .vdd, .vss, .inp, .inn, .outp, .outn, .clk, .en,
    .trim5(trim[5]), .trim4(trim[4]), .trim3(trim[3]),
    .trim2(trim[2]), .trim1(trim[1]), .trim0(trim[0]),
    .gain5(gain[5]), .gain4(gain[4]), .gain3(gain[3]),
    .gain2(gain[2]), .gain1(gain[1]), .gain0(gain[0])
  );

  // Expected values, in Horner form to stay apart from the model's own
  function automatic real block(int b, int h, real u);
    real d, sum;
    d = u - x0[b][h];
    sum = 0.0;
    for (int k = ORDER; k >= 1; k--)
      sum = (sum + terms[b][h][k]) * d;
    return sum + terms[b][h][0];
  endfunction

  function automatic real slope_of(int b, int h, real u);
    real d, sum;
    d = u - x0[b][h];
    sum = 0.0;
    for (int k = ORDER; k >= 1; k--)
      sum = sum * d + k * terms[b][h][k];
    return sum;
  endfunction

  function automatic real gain_of(logic [5:0] code);
    real sum;
    sum = gain_mid;
    for (int i = 0; i < 6; i++)
      if (code[i])
        sum += gain_weight[i];
    return sum;
  endfunction

  // Differential output from the two hold nodes at gain code code, trim code 0
  function automatic real outputs(real hold_p, real hold_n, logic [5:0] code);
    return block(OUTPUT, P, hold_p) - block(OUTPUT, N, hold_n)
        + gain_of(code) * (hold_p - hold_n) + trim_offset;
  endfunction

  // Differential output held from differential input v at the codes of the
  // fits. The output terms were fitted there and already hold both DACs'
  // outputs, so this is the output terms' own, with no trim or gain term:
  // a parameter file that counts the trim DAC's output at the fit code twice,
  // in the output terms and again in trim_offset, fails against it.
  function automatic real fitted_held(real v);
    return block(OUTPUT, P, block(HELD, P, block(INPUT, P, CM + v / 2.0)))
        - block(OUTPUT, N, block(HELD, N, block(INPUT, N, CM - v / 2.0)));
  endfunction

  // Differential output held from differential input v
  function automatic real expected_held(real v, logic [5:0] code = 6'd0);
    return outputs(block(HELD, P, block(INPUT, P, CM + v / 2.0)),
        block(HELD, N, block(INPUT, N, CM - v / 2.0)), code);
  endfunction

  // Output of one half in a long track at differential input v, trim and gain code 0
  function automatic real expected_track(int h, real v);
    real hold_p, hold_n, share;
    hold_p = block(TRACK, P, block(INPUT, P, CM + v / 2.0));
    hold_n = block(TRACK, N, block(INPUT, N, CM - v / 2.0));
    share = gain_mid * (hold_p - hold_n) / 2.0;
    return h == P ? block(OUTPUT, P, hold_p) + share + trim_offset / 2.0
        : block(OUTPUT, N, hold_n) - share - trim_offset / 2.0;
  endfunction

  // Held output after a ramp of rate (V/s, differential) that passes v at
  // the falling edge. The model sees each input half a step after the bench
  // sets it, and its single-pole step lags a ramp by a fixed time, so each
  // gate at the edge is the input block's value that much earlier. The
  // sampler keeps it at its own instant along the gate's slope, plus the
  // slope's square term; a steady ramp has no curvature at the edge.
  function automatic real expected_ramp(real v, real rate);
    real factor, lag_s, hold[2];
    factor = 1.0 - $exp(-2.0 * 3.14159265358979323846 * pole_hz[INPUT] * step_s);
    lag_s = step_s / 2.0 + step_s * (1.0 - factor) / factor;
    for (int h = P; h <= N; h++) begin
      real sign, u, gate, slope, d;
      sign = h == P ? 1.0 : -1.0;
      u = CM + sign * (v - rate * lag_s) / 2.0;
      gate = block(INPUT, h, u);
      slope = slope_of(INPUT, h, u) * sign * rate / 2.0;
      d = gate - x0[HELD][h];
      hold[h] = block(HELD, h, gate + slope * (delay[h][0] + delay[h][1] * d + delay[h][2] * d * d)
          + slope2[h] * slope * slope);
    end
    return outputs(hold[P], hold[N], 6'd0);
  endfunction

  function automatic bit finite(real x);
    return x == x && x - x == 0.0;
  endfunction

  task automatic check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      missed++;
      $display("MISS %s", what);
    end
  endtask

  task automatic check_close(input real got, input real want, input real tolerance, input string what);
    check($abs(got - want) <= tolerance,
        $sformatf("%s: %.9f V, expected %.9f V", what, got, want));
  endtask

  task automatic apply(input real v);
    inp = CM + v / 2.0;
    inn = CM - v / 2.0;
  endtask

  // One clock period, with v_track from the rising edge and v_hold from
  // 1 ns after the falling edge. The output is read 25 ns after the edge.
  task automatic cycle(input real v_track, input real v_hold, output real held);
    clk = 1;
    apply(v_track);
    #50ns clk = 0;
    #1ns apply(v_hold);
    #24ns held = outp - outn;
    #25ns;
  endtask

  // A track phase that ramps the input from start to stop between 5 and 25 ns
  task automatic ramp_cycle(input real start, input real stop, output real held);
    clk = 1;
    apply(start);
    #5ns;
    for (int i = 1; i <= 200; i++) begin
      #100ps apply(start + (stop - start) * i / 200.0);
    end
    #25ns clk = 0;
    #25ns held = outp - outn;
    #25ns;
  endtask

  // A ramp through the falling edge, set half a step away from the model's
  // updates, from 20 ns before the edge to 5 ns after it
  task automatic edge_ramp_cycle(input real v, input real rate, output real held);
    realtime start;
    int count;
    start = $realtime;
    clk = 1;
    apply(v - rate * 20e-9);
    count = $rtoi(25e-9 / step_s);
    #30ns;
    fork
      #20ns clk = 0;
      begin
        #(step_s / 2.0 * 1s);
        repeat (count) begin
          apply(v + rate * (($realtime - start) / 1s - 50e-9));
          #(step_s * 1s);
        end
      end
    join
    #(start + 75ns - $realtime);
    held = outp - outn;
    #(start + 100ns - $realtime);
  endtask

  // Output watch, half a step away from the model's updates
  task automatic watch;
    #(step_s / 2.0 * 1s);
    forever begin
      if (en === 1'b1) begin
        live_steps++;
        if (!finite(outp) || !finite(outn)) begin
          if (live_misses == 0)
            $display("MISS outputs not finite at %.3f ns: %g, %g", $realtime / 1e3, outp, outn);
          live_misses++;
        end
      end else begin
        off_steps++;
        if (outp != 0.0 || outn != 0.0) begin
          if (off_misses == 0)
            $display("MISS outputs not 0 V with en low at %.3f ns: %g, %g", $realtime / 1e3, outp, outn);
          off_misses++;
        end
      end
      #(step_s * 1s);
    end
  endtask

  initial begin
    real held, base, stepped, v, want;
    real ramps[4][2];

    read_params();
    fit_trim = $rtoi(plusarg_number("fit_trim", 32));
    fit_gain = $rtoi(plusarg_number("fit_gain", 32));
    ramps = '{'{0.3, 10e6}, '{0.3, -10e6}, '{-0.15, 6e6}, '{0.0, -12e6}};
    vdd = 3.3;
    vss = 0.0;
    en = 0;
    trim = 6'b101101;
    apply(0.3);
    clk = 1;
    fork
      watch();
    join_none

    gain = 0;
    foreach (pole_hz[b])
      if (b != HELD)
        check(pole_hz[b] >= SLOWEST_POLE,
            $sformatf("pole %g Hz is too slow for the settling windows", pole_hz[b]));

    // powered down
    repeat (2) cycle(0.3, -0.3, held);
    en = 1;
    trim = 0;
    repeat (2) cycle(0.0, 0.0, held);

    // held value at DC inputs
    for (int k = -4; k <= 4; k++) begin
      v = 0.1 * k;
      cycle(v, v, held);
      check_close(held, expected_held(v), TOLERANCE, $sformatf("held at %+.1f V", v));
    end

    // input moving in hold
    cycle(0.4, -0.4, held);
    check_close(held, expected_held(0.4), TOLERANCE, "held at +0.4 V, input to -0.4 V in hold");
    cycle(-0.35, 0.4, held);
    check_close(held, expected_held(-0.35), TOLERANCE, "held at -0.35 V, input to +0.4 V in hold");

    // input ramping in track
    ramp_cycle(-0.4, 0.4, held);
    check_close(held, expected_held(0.4), TOLERANCE, "held after a ramp from -0.4 to +0.4 V");
    ramp_cycle(0.4, -0.25, held);
    check_close(held, expected_held(-0.25), TOLERANCE, "held after a ramp from +0.4 to -0.25 V");

    // trim DAC, input shorted
    cycle(0.0, 0.0, base);
    check_close(base, expected_held(0.0), TOLERANCE, "code 0");
    // Each bit must step by its weight to 1e-9 relative. The 1 pV floor is
    // for a zero weight, against rounding of the 2 V outputs.
    foreach (trim_weight[i]) begin
      trim = 6'b1 << i;
      cycle(0.0, 0.0, stepped);
      check($abs(stepped - base - trim_weight[i]) <= 1e-9 * $abs(trim_weight[i]) + 1e-12,
          $sformatf("trim bit %0d step %.12f V, expected %.12f V", i, stepped - base, trim_weight[i]));
      trim = 0;
    end

    // gain DAC: each bit's step at +0.3 V, against its weight
    cycle(0.3, 0.3, base);
    check_close(base, expected_held(0.3), TOLERANCE, "gain code 0 at +0.3 V");
    foreach (gain_weight[i]) begin
      gain = 6'b1 << i;
      cycle(0.3, 0.3, stepped);
      want = expected_held(0.3, gain) - expected_held(0.3);
      check($abs(stepped - base - want) <= 1e-9 * $abs(want) + 1e-12,
          $sformatf("gain bit %0d step %.12f V, expected %.12f V", i, stepped - base, want));
      gain = 0;
    end
    gain = 6'd45;
    cycle(-0.2, -0.2, held);
    check_close(held, expected_held(-0.2, gain), TOLERANCE, "held at -0.2 V, gain code 45");
    gain = 0;

    // at the codes of the fits, the output terms alone
    trim = fit_trim;
    gain = fit_gain;
    for (int k = -1; k <= 1; k++) begin
      v = 0.25 * k;
      cycle(v, v, held);
      check_close(held, fitted_held(v), TOLERANCE,
          $sformatf("held at %+.2f V at trim code %0d and gain code %0d, the codes of the fits", v, fit_trim, fit_gain));
    end
    trim = 0;
    gain = 0;

    // sampling instant of a ramp through the hold edge, both directions
    foreach (ramps[r]) begin
      edge_ramp_cycle(ramps[r][0], ramps[r][1], held);
      check_close(held, expected_ramp(ramps[r][0], ramps[r][1]), TOLERANCE,
          $sformatf("held at %+.2f V from a ramp of %+.1f mV/ns", ramps[r][0], ramps[r][1] * 1e-6));
    end

    // long track
    clk = 1;
    apply(0.25);
    #1us;
    check_close(outp, expected_track(P, 0.25), TOLERANCE, "outp in track at +0.25 V");
    check_close(outn, expected_track(N, 0.25), TOLERANCE, "outn in track at +0.25 V");

    // powered down again
    en = 0;
    repeat (2) cycle(-0.2, 0.2, held);

    check(live_steps > 0 && live_misses == 0,
        $sformatf("outputs not finite at %0d of %0d steps with en high", live_misses, live_steps));
    check(off_steps > 0 && off_misses == 0,
        $sformatf("outputs not 0 V at %0d of %0d steps with en low", off_misses, off_steps));

    $display("model testbench: %0d checks, %0d missed", checks, missed);
    if (missed > 0)
      $fatal(1, "hortrack model testbench failed");
    $finish(0);
  end

endmodule
