// The row around the column in the whole-column benches: controller, frame memory, decimator.
`timescale 1ns / 1ps
module colctl #(
    parameter int M      = 64,   // oversampling ratio: 64 or 255
    parameter int NSIG   = 3,    // signal conversions after the one reset conversion
    parameter int GAP    = 20,   // cycles from the end of one conversion to the next start
    parameter int INJ    = 10,   // cycles of inj at the start of each gap
    parameter int PIXRST = 5,    // pixel reset: 1 us at 5 MHz
    parameter int SETTLE = 10    // settling after the pixel reset: 2 us
) (
    input  logic [1:0] din,
    output logic [3:0] dout
);
  // an XSPICE bracket list's first net is the vector's MSB
  wire dclk = din[1];
  wire q    = din[0];

  logic sel = 1'b0, rst_n = 1'b1, rst = 1'b1, inj = 1'b0;
  assign dout = {sel, rst_n, rst, inj};

  // Decimator and its controls.
  logic dec_rst_n = 1'b0, start = 1'b0, sub = 1'b0;
  logic [16:0] preload = '0;
  logic [16:0] code;
  logic done, sat;
  decimator dec (.clk(dclk), .rst_n(dec_rst_n), .osr_255(M == 255), .start(start), .sub(sub),
                 .bit_in(q), .preload(preload), .dr_min(17'd0), .code(code), .done(done), .sat(sat));

  logic [16:0] memory = '0;   // the frame memory's one word: D_R
  integer cycle = 0;
  integer conv = 0;           // conversion under way or next: 0 is the reset conversion
  integer next_start = 2 + PIXRST + SETTLE;
  logic running = 1'b0;
  integer finished = 0;

  // outputs change on DCLK's fall, CLK's rise, the start of P1 (DR2)
  always @(negedge dclk) begin
    cycle <= cycle + 1;
    sel <= 1'b1;
    dec_rst_n <= (cycle >= 1);
    rst_n <= !(cycle >= 2 && cycle < 2 + PIXRST);
    if (!running && conv <= NSIG && cycle == next_start) begin
      // `start` is sampled on the coming DCLK rising edge; RST stays high through this cycle.
      start   <= 1'b1;
      sub     <= (conv != 0);
      preload <= (conv != 0) ? memory : 17'd0;
      running <= 1'b1;
    end else if (running && start) begin
      start <= 1'b0;
      rst   <= 1'b0;          // released at the start of P1, before its strobe
    end else if (running && done) begin
      rst     <= 1'b1;
      running <= 1'b0;
      if (conv == 0) begin
        memory <= code;
        $display("\nd_r = %0d", $signed(code));
      end else begin
        $display("\ncode%0d = %0d", conv, $signed(code));
        $display("\nd_s%0d = %0d", conv, $signed(memory) - $signed(code));
        $display("\nsat%0d = %0d", conv, sat);
      end
      finished <= finished + 1;
      conv <= conv + 1;
      next_start <= cycle + GAP;
    end
    inj <= (conv >= 1 && conv <= NSIG && !running && cycle >= next_start - GAP && cycle < next_start - GAP + INJ);
  end
endmodule
