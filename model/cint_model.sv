`timescale 1ns / 1fs
// Integrating capacitor
module cint_model (
  input  logic cint_sel,
  output real  c_total
);
  import pll_params::*;

  // The segment is held at vint while it is out, so switching it moves no charge
  always @(cint_sel or loaded) c_total = c_int + (cint_sel ? c_int_seg : 0.0);
endmodule
