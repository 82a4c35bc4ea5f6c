`timescale 1ns / 1fs
// Three-state phase-frequency detector
module pfd_model (
  input  logic ref_pfd,
  input  logic fb_clk,
  input  logic en,
  output logic up,
  output logic dn
);
  import pll_params::*;

  initial begin
    up = 1'b0;
    dn = 1'b0;
  end

  always @(posedge ref_pfd) if (en) up <= 1'b1;
  always @(posedge fb_clk) if (en) dn <= 1'b1;

  // Clear both once both are set, after the reset delay
  always @(posedge (up && dn)) begin
    up <= #(t_pfd_reset * 1.0e9) 1'b0;
    dn <= #(t_pfd_reset * 1.0e9) 1'b0;
  end

  always @(negedge en) begin
    up <= 1'b0;
    dn <= 1'b0;
  end
endmodule
