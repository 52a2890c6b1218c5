// Bench wrapper for the whole-column transistor benches (dcms64, col255), run inside ngspice
// through d_cosim (Icarus). It holds what the chip around the column would hold:
//   - the row's timing controller (pixel select and reset, integrator reset, conversion starts),
//   - a one-word frame memory that keeps D_R and preloads it into the signal conversion,
//   - the decimator itself, rtl/decimator.sv, unchanged.
// One input vector and one output vector (notes: the first net of an XSPICE bracket list is the
// vector's most significant bit):
//   din  = {dclk, q}                    from clkgen's DCLK and the comparator's q
//   dout = {sel, rst_n, rst, inj}       to the pixel (sel, rst_n), the integrators (rst) and the
//                                       bench photodiode (inj: a charge step between conversions)
// The controller changes its outputs on DCLK's falling edge, which is CLK's rising edge, the start
// of P1: so RST is released inside the first P1 of a conversion, before that P1's strobe, and
// `start` is steady at the DCLK rising edge that loads the preload (DR2).
// Sequence, in clock cycles from the first DCLK falling edge:
//   pixel reset (rst_n low) for PIXRST cycles from cycle 2, SETTLE cycles to settle;
//   conversion 0: the reset conversion (preload 0, add): D_R -> memory;
//   then NSIG signal conversions, each GAP cycles after the previous one ends (during the first
//   INJ of those cycles inj is high), preloaded with D_R and subtracting: code = D_R - D_S.
// Each conversion's result is printed as "name = number" lines, which the bench reads from its log.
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
