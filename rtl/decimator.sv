// Decimator of the column: second-order incremental sigma-delta decimation with DCMS preload.
`timescale 1ns / 1ps
module decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        osr_255,
    input  logic        start,
    input  logic        sub,
    input  logic        bit_in,
    input  logic [16:0] preload,
    input  logic [16:0] dr_min,
    output logic [16:0] code,
    output logic        done,
    output logic        sat
);
  logic [7:0] cnt;       // first integrator: ones so far
  logic [7:0] n;         // captures so far
  logic [16:0] acc;      // second integrator
  logic m255;            // latched ratio: 1 -> M = 255, 0 -> M = 64
  logic subtract;        // latched direction
  logic black;           // latched: signal conversion with preload below dr_min
  logic busy;            // a conversion is under way (fewer than M captures)

  wire [7:0]  m_last   = m255 ? 8'd255 : 8'd64;
  wire [7:0]  cnt_next = cnt + {7'd0, bit_in};
  wire [16:0] step     = {9'd0, cnt_next};
  wire [16:0] full     = m255 ? 17'd32640 : 17'd2080;   // M(M+1)/2

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cnt      <= '0;
      n        <= '0;
      acc      <= '0;
      m255     <= 1'b0;
      subtract <= 1'b0;
      black    <= 1'b0;
      busy     <= 1'b0;
    end else if (start) begin
      cnt      <= '0;
      n        <= '0;
      acc      <= preload;
      m255     <= osr_255;
      subtract <= sub;
      black    <= sub && ($signed(preload) < $signed(dr_min));
      busy     <= 1'b1;
    end else if (busy) begin
      cnt  <= cnt_next;
      n    <= n + 8'd1;
      acc  <= subtract ? acc - step : acc + step;
      busy <= (n + 8'd1) != m_last;
    end
  end

  assign done = !busy && (n == m_last);
  assign sat  = done && (black || cnt == 8'd0 || cnt == m_last);
  assign code = (done && black) ? full : acc;
endmodule
