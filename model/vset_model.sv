`timescale 1ns / 1fs
// Precharge ladder
module vset_model (
  input  real        vdda,
  input  real        vssa,
  input  logic       pre_en,
  input  logic [1:0] pre_sel,
  output logic       active,
  output real        v_tap
);
  import pll_params::*;

  // Taps 7/18, 9/18 and 11/18 of the supply; 00 and 11 both pick the middle one
  always @(pre_en or pre_sel or vdda or vssa or loaded) begin
    real fraction;
    case (pre_sel)
      2'b01: fraction = tap_low;
      2'b10: fraction = tap_high;
      default: fraction = tap_mid;
    endcase
    v_tap = vssa + fraction * (vdda - vssa);
    active = pre_en;
  end
endmodule
