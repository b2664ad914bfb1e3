// cicsom_bs_edgecnt: free-running Gray counter of the detector's rising edges, clocked by the
// detector's output itself (the edge domain). Cleared asynchronously by en low only, never between
// windows: the CLK domain samples it and differences (architecture, "Band-select search"; review
// finding R26). Only one bit of the Gray register moves per edge, so a sample taken in the CLK
// domain while it moves is the count before or after that edge, never a third value.
// Eight bits wrap after 256 edges; a 0.5 us window at the fastest edge rate the detector passes
// (its block bench) stays inside one wrap, so the difference modulo 256 is the window's count.
//
// Speed: the counter runs at the detector's fastest edge rate, so no path from one flop to the next
// may be longer than a few gates (a Gray-to-binary-and-back increment is seven XORs and an adder,
// 4.1 ns at the slow corner: doc/notes 91). The count is binary, in two nibbles with the carry
// between them registered one edge ahead (the high nibble steps on the edge after the low one
// reads 15), and the Gray register is the binary count of the edge before, converted by one XOR a
// bit. The Gray output therefore lags the edges by one, which the windows' difference does not see.

`timescale 1ns/1ps

module cicsom_bs_edgecnt (
  input  logic       edet,    // the detector's output: its rising edges are counted
  input  logic       en,      // low: cleared (asynchronous)
  output logic [7:0] gray     // the count, Gray-coded, straight from its flops
);

  logic [3:0] lo, hi;   // the binary count, low and high nibbles
  logic       cy;       // the low nibble reads 15: the high one steps at the next edge

  always_ff @(posedge edet or negedge en)
    if (!en) begin
      lo   <= 4'd0;
      hi   <= 4'd0;
      cy   <= 1'b0;
      gray <= 8'd0;
    end else begin
      lo   <= lo + 4'd1;
      cy   <= (lo == 4'd14);
      hi   <= hi + {3'd0, cy};
      gray <= {hi, lo} ^ ({hi, lo} >> 1);
    end

endmodule
