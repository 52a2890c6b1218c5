// Sequences on the column model, chosen by +seq=NAME (doc/benches.md lists them).
`timescale 1ns / 1ps
module bench;
  column col ();

  reg [8*256-1:0] seq, blocks, noise;
  integer seed_value, rows, m, levels;
  real v;

  task automatic header();
    if ($value$plusargs("vrefp=%f", v)) col.vrefp = v;
    if ($value$plusargs("vrefn=%f", v)) col.vrefn = v;
    if ($value$plusargs("vrst=%f", v)) col.vrst = v;
    if ($value$plusargs("vdd=%f", v)) col.vdd = v;
    if (!$value$plusargs("seed=%d", seed_value)) seed_value = 1;
    col.seed(seed_value);
  endtask

  task automatic need_blocks();
    if (!$value$plusargs("blocks=%s", blocks)) $fatal(1, "bench: give +blocks=FILE (blocks.txt of the block runs)");
    col.load_blocks(blocks);
  endtask

  // the column level with PD at pd
  function automatic real column_at(input real pd);
    column_at = col.follower(pd);
  endfunction

  integer d_r, code, j, n, k;
  real pd, lsb, ucol, dq, sum, sum2, diff, q0, q1, steps [1:3];

  initial begin
    header();
    if (!$value$plusargs("seq=%s", seq)) $fatal(1, "bench: give +seq=dcms64|spread|noise|weights|ideal");
    col.power_up();
    if (seq == "dcms64") begin
      need_blocks();
      // the dcms64 deck's charge steps: gstep x vdd x 1.8 us x (1.5, 9.7, 9.7) with
      // gstep = 0.0125 x 10 fF / (1.2 V x 2 us) (inj is high for 9 cycles of the bench
      // controller's 10), into PD's whole capacitance
      // PD starts where the reset switch leaves it (the rst block run); the bench controller's
      // timing: PD released from reset at clock 7, the reset conversion
      // started at clock 17; after each conversion a gap of 20 clocks, the charge step in its
      // first clocks. PD moves every clock by its own currents (the pixel's, dark 0.1 fA).
      steps[1] = 1.5; steps[2] = 9.7; steps[3] = 9.7;
      col.use_pixel = 1;
      col.pd = col.pd_reset;
      ucol = column_at(col.pd);
      col.pd_wait(10);
      col.convert(64, 0, 0, 0.0, d_r);
      $display("d_r = %0d", d_r);
      $display("col_reset_v = %.6f", ucol);
      for (j = 1; j <= 3; j = j + 1) begin
        col.pd_wait(1);
        dq = 0.0125 * 10e-15 / (1.2 * 2e-6) * col.vdd * 1.8e-6 * steps[j];
        col.pd_charge(dq);
        col.pd_wait(19);
        pd = col.pd;
        col.convert(64, 1, d_r, 0.0, code);
        $display("code%0d = %0d", j, code);
        $display("dcol%0d_mv = %.6f", j, 1e3 * (ucol - column_at(pd)));
      end
    end else if (seq == "spread") begin
      need_blocks();
      ucol = column_at(col.pd_reset);
      lsb = (col.vrefp - col.vrefn) / (255.0 * 256.0 / 2.0);
      col.convert(255, 0, 0, ucol, d_r);
      col.convert(255, 1, d_r, ucol - 0.075, code);
      $display("d_r = %0d", d_r);
      $display("code = %0d", code);
      $display("gain = %.8f", code * lsb / 0.075);
    end else if (seq == "noise") begin
      need_blocks();
      if (!$value$plusargs("noise=%s", noise)) $fatal(1, "bench: give +noise=FILE");
      if (!$value$plusargs("rows=%d", rows)) rows = 400;
      col.load_noise(noise);
      ucol = column_at(col.pd_reset);
      lsb = (col.vrefp - col.vrefn) / (255.0 * 256.0 / 2.0);
      sum = 0.0; sum2 = 0.0;
      for (k = 0; k < rows; k = k + 1) begin
        // PD after reset: its kT/C, read by the reset conversion
        q0 = col.pd_reset_sigma * col.normal();
        col.convert(255, 0, 0, ucol + q0, d_r);
        // reset and signal conversions 66 ms apart (start to start), one row's worth; PD relaxes
        col.wait_noise(66e-3 - 256 * 200e-9);
        q1 = q0 * col.pd_relax_r + col.pd_hold_sigma * col.normal() + col.pd_sel_sigma * col.normal();
        col.convert(255, 1, d_r, ucol + q1, code);
        diff = code * lsb;
        sum = sum + diff; sum2 = sum2 + diff * diff;
        // the next row's reset conversion comes one row time (110 us) later
        col.wait_noise(110e-6 - 256 * 200e-9);
      end
      $display("model_rows = %0d", rows);
      $display("model_mean_uv = %.4f", 1e6 * sum / rows);
      $display("model_total_uv = %.4f", 1e6 * $sqrt((sum2 - sum * sum / rows) / (rows - 1)));
    end else if (seq == "weights") begin
      if (!$value$plusargs("m=%d", m)) m = 64;
      col.ideal_blocks();
      for (n = 1; n <= m; n = n + 1) begin
        col.decimate_one(m, n, code);
        $display("w_%0d = %0d", n, code);
      end
    end else if (seq == "ideal") begin
      if (!$value$plusargs("m=%d", m)) m = 64;
      if (!$value$plusargs("levels=%d", levels)) levels = 101;
      col.ideal_blocks();
      for (k = 0; k < levels; k = k + 1) begin
        // 0.85 of full scale around mid-window: 0.3 V +/- 0.2125 V
        ucol = 0.3 - 0.2125 + 0.425 * k / (levels - 1);
        col.convert(m, 0, 0, ucol, code);
        $display("level %.9f code %0d x1 %.12e y %.12e", ucol, code, col.x1, col.y);
      end
    end else
      $fatal(1, "bench: unknown sequence %0s", seq);
    $finish;
  end
endmodule
