`timescale 1ns / 1fs
// Output buffer and clock select
module obuf_model (
  input  logic ref_clk,
  input  logic clk_vco,
  input  logic out_en,
  input  logic bypass,
  output logic clk_out,
  output logic edges_on
);
  import pll_params::*;

  bit enable_q;
  bit bypass_q;

  // Each select is taken while its own clock is low, so clk_out shows no runt pulse
  always_latch if (!clk_vco) enable_q = out_en && !bypass;
  always_latch if (!ref_clk) bypass_q = bypass;

  assign edges_on = vco_edges != 0 && (enable_q || (out_en && !bypass));
  assign clk_out = bypass_q ? ref_clk : enable_q && clk_vco;
endmodule
