// Self-checking bench of rtl/decimator.sv against a closed-form reference (Icarus).
`timescale 1ns / 1ps
module tb_decimator;
  logic clk = 0, rst_n = 0, osr_255 = 0, start = 0, sub = 0, bit_in = 0;
  logic [16:0] preload = 0, dr_min = 0;
  wire  [16:0] code;
  wire         done, sat;
  integer failures = 0, unknown = 0, checks = 0;
  integer bits [0:299];

  decimator dut (.clk, .rst_n, .osr_255, .start, .sub, .bit_in, .preload, .dr_min, .code, .done, .sat);

  always #100 clk = ~clk;   // 5 MHz

  integer ref_sat;   // set by ref_code beside its result
  function automatic integer ref_code(input integer m, input integer pre, input integer s, input integer drmin);
    integer k, total, ones;
    total = 0; ones = 0;
    for (k = 1; k <= m; k = k + 1) begin
      total = total + (m + 1 - k) * bits[k];
      ones  = ones + bits[k];
    end
    ref_sat = (ones == 0 || ones == m) ? 1 : 0;
    if (s && pre < drmin) begin
      ref_sat = 1;
      return m * (m + 1) / 2;
    end
    return s ? pre - total : pre + total;
  endfunction

  // One conversion: start with the given settings, then exactly m captures of bits[1..m].
  // toggle_at > 0 flips osr_255 after that many captures (it must change nothing: DR8).
  task automatic convert(input integer m, input integer pre, input integer s, input integer drmin,
                         input integer toggle_at, input string name);
    integer k, want, want_sat, got;
    @(negedge clk);
    osr_255 = (m == 255); sub = s; preload = pre[16:0]; dr_min = drmin[16:0]; start = 1;
    @(negedge clk);
    start = 0;
    for (k = 1; k <= m; k = k + 1) begin
      bit_in = bits[k][0];
      if (k == toggle_at) osr_255 = ~osr_255;
      if (done) begin
        failures = failures + 1;
        $display("FAIL %s: done after %0d of %0d captures", name, k - 1, m);
      end
      @(negedge clk);
    end
    bit_in = 0;
    want = ref_code(m, pre, s, drmin);
    want_sat = ref_sat;
    got = $signed(code);
    checks = checks + 1;
    if (done !== 1'b1 || got != want || sat !== want_sat[0]) begin
      failures = failures + 1;
      $display("FAIL %s: M=%0d preload=%0d sub=%0d: code %0d done %b sat %b, reference %0d done 1 sat %0d",
               name, m, pre, s, got, done, sat, want, want_sat);
    end
    // Nothing moves after done, whatever bit does.
    bit_in = 1;
    repeat (3) @(negedge clk);
    bit_in = 0;
    if ($signed(code) != got || done !== 1'b1) begin
      failures = failures + 1;
      $display("FAIL %s: code moved after done", name);
    end
  endtask

  task automatic fill(input integer m, input integer kind, input integer seed_in);
    integer k, seed;
    seed = seed_in;
    for (k = 0; k < 300; k = k + 1) bits[k] = 0;
    for (k = 1; k <= m; k = k + 1)
      case (kind)
        0: bits[k] = 0;                              // all zeros
        1: bits[k] = 1;                              // all ones
        2: bits[k] = (k == 1);                       // a single 1 on the first decision
        3: bits[k] = (k == m);                       // a single 1 on the last decision
        default: bits[k] = ($urandom(seed) % 1000) < kind;  // density kind/1000
      endcase
  endtask

  integer r, m, pre, dr, dens;
  initial begin
    // Reset test: inputs known, rst_n low from power-up while the clock runs; after two clock
    // edges under reset every output bit must be known (no X or Z).
    repeat (2) @(negedge clk);
    begin : reset_check
      integer b;
      for (b = 0; b < 17; b = b + 1) if (code[b] !== 1'b0 && code[b] !== 1'b1) unknown = unknown + 1;
      if (done !== 1'b0 && done !== 1'b1) unknown = unknown + 1;
      if (sat !== 1'b0 && sat !== 1'b1) unknown = unknown + 1;
    end
    rst_n = 1;
    if (done !== 1'b0) begin failures = failures + 1; $display("FAIL reset: done is %b after reset", done); end

    // DR2: known answers.
    fill(64, 2, 0);  convert(64, 0, 0, 0, 0, "single 1 first, M=64 (gives M)");
    fill(255, 2, 0); convert(255, 0, 0, 0, 0, "single 1 first, M=255 (gives M)");
    fill(64, 3, 0);  convert(64, 0, 0, 0, 0, "single 1 last, M=64 (gives 1)");
    fill(64, 1, 0);  convert(64, 0, 0, 0, 0, "all ones, M=64 (gives M(M+1)/2, sat)");
    fill(255, 1, 0); convert(255, 0, 0, 0, 0, "all ones, M=255 (gives M(M+1)/2, sat)");
    fill(255, 0, 0); convert(255, 0, 0, 0, 0, "all zeros, M=255 (gives 0, sat)");
    // DR8: ratio change between conversions and a toggle inside one.
    fill(64, 500, 11);  convert(64, 0, 0, 0, 0, "M=64 then");
    fill(255, 500, 12); convert(255, 0, 0, 0, 0, "M=255 after M=64");
    fill(64, 400, 13);  convert(64, 0, 0, 0, 30, "osr toggled at capture 30 of 64");
    fill(255, 600, 14); convert(255, 0, 0, 0, 100, "osr toggled at capture 100 of 255");
    // DR8 and the code's sign: D_S > D_R gives a negative code; preload 32640 with D_S = 0.
    fill(255, 700, 15); convert(255, 1000, 1, 0, 0, "D_S > D_R, negative code");
    fill(255, 0, 0);    convert(255, 32640, 1, 0, 0, "preload 32640, D_S = 0");
    // Dark pixel: D_R - D_S of a few LSB below zero stays a small negative number.
    fill(255, 500, 16); convert(255, 0, 0, 0, 0, "dark: reset conversion");
    pre = $signed(code) - 10;
    convert(255, pre, 1, 0, 0, "dark: D_R - D_S = -10");
    if ($signed(code) != -10 || code != 17'h1fff6) begin
      failures = failures + 1; $display("FAIL dark: code %0d (%h), want -10 (1fff6)", $signed(code), code);
    end
    // Black sun: preload below dr_min on a signal conversion gives +full scale and sat.
    fill(255, 100, 17); convert(255, 50, 1, 6000, 0, "black sun, M=255");
    if (code != 17'd32640 || sat !== 1'b1) begin
      failures = failures + 1; $display("FAIL black sun: code %0d sat %b", code, sat);
    end
    fill(64, 100, 18); convert(64, 20, 1, 500, 0, "black sun, M=64");
    // dr_min is ignored on a reset conversion.
    fill(64, 300, 19); convert(64, 0, 0, 500, 0, "reset conversion ignores dr_min");
    // Random conversions, fixed seeds, both ratios and directions.
    for (r = 0; r < 40; r = r + 1) begin
      m = (r % 2) ? 255 : 64;
      dens = 50 + (r * 23) % 900;
      pre = (r % 3 == 0) ? 0 : (r * 797) % (m * (m + 1) / 2);
      fill(m, dens, 1000 + r);
      convert(m, pre, r % 3 != 0, 0, 0, "random");
    end
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_after_reset = %0d", unknown);
    $finish;
  end
endmodule
