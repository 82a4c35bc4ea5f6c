`timescale 1ns / 1fs
// Charge pump current
module pump_model (
  input  logic       up,
  input  logic       dn,
  input  logic       pd,
  input  logic [2:0] icp,
  output real        i_pump
);
  import pll_params::*;

  // Net current into vctrl, positive while up is on
  always @(up or dn or pd or icp or loaded) begin
    if (pd) i_pump = 0.0;
    else i_pump = (up ? i_up[icp] : 0.0) - (dn ? i_dn[icp] : 0.0);
  end
endmodule
