// cicsom_bs_sync: two-flop synchroniser into the CLK domain, W bits, cleared asynchronously by
// rst_n low (en low through the reset synchroniser, or en itself for that synchroniser's own
// flops). Each bit is a plain two-flop chain: the bits it carries are either single bits (EN,
// AUTO, BAND) or a Gray code, where only one bit moves at a time.

`timescale 1ns/1ps

module cicsom_bs_sync #(
  parameter int W = 1
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [W-1:0] d,
  output logic [W-1:0] q
);

  logic [W-1:0] meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta <= '0;
      q    <= '0;
    end else begin
      meta <= d;
      q    <= meta;
    end

endmodule
