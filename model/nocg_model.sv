`timescale 1ns / 1fs
// Reset pulse and delayed reference
module nocg_model (
  input  logic ref_clk,
  output logic ref_pfd,
  output logic rst
);
  import pll_params::*;

  initial begin
    ref_pfd = 1'b0;
    rst = 1'b0;
  end

  // One delayed assignment for each edge, so that Verilator keeps both in flight
  always @(posedge ref_clk) begin
    rst <= #(t_rst_rise * 1.0e9) 1'b1;
    rst <= #(t_rst_fall * 1.0e9) 1'b0;
    ref_pfd <= #(t_ref_pfd * 1.0e9) 1'b1;
  end

  always @(negedge ref_clk) ref_pfd <= #(t_ref_pfd * 1.0e9) 1'b0;
endmodule
