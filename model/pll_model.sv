`timescale 1ns / 1fs
// Real-number model of the analog core
module pll_model (
  input  real  vdda,
  input  real  vssa,
  input  logic ref_clk,
  input  logic pd,
  input  logic cp_en,
  input  logic pre_en,
  input  logic pre_sel0,
  input  logic pre_sel1,
  input  logic band0,
  input  logic band1,
  input  logic band2,
  input  logic icp0,
  input  logic icp1,
  input  logic icp2,
  input  logic cint_sel,
  input  logic kv0,
  input  logic kv1,
  input  logic p0,
  input  logic p1,
  input  logic p2,
  input  logic p3,
  input  logic div_ext,
  input  logic out_en,
  input  logic bypass,
  output logic clk_out,
  output logic clk_vco,
  output logic fb_clk,
  output real  vctrl,
  output real  vint,
  input  real  temp_c
);
  import pll_params::*;

  logic ref_pfd, rst, up, dn, preset, edges_on;
  logic [319:0] trajectory;
  real i_pump, c_total, v_tap, phase, fb_target, frequency;

  initial load_params();

  // Reference side
  nocg_model nocg (.ref_clk, .ref_pfd, .rst);

  // Detector, pump and filter
  pfd_model pfd (.ref_pfd, .fb_clk, .en(cp_en), .up, .dn);
  pump_model pump (.up, .dn, .pd, .icp({icp2, icp1, icp0}), .i_pump);
  cint_model cint (.cint_sel, .c_total);
  vset_model vset (.vdda, .vssa, .pre_en, .pre_sel({pre_sel1, pre_sel0}), .active(preset), .v_tap);
  filter_model filter (.i_pump, .rst, .preset, .v_tap, .c_total, .vctrl, .vint, .trajectory);

  // Oscillator and output
  vco_model vco (.trajectory, .band({band2, band1, band0}), .kv({kv1, kv0}), .pd, .temp_c,
                 .fb_target, .edges_on, .phase, .clk_vco, .frequency);
  obuf_model obuf (.ref_clk, .clk_vco, .out_en, .bypass, .clk_out, .edges_on);

  // Feedback divider
  divider_model divider (.phase, .p({p3, p2, p1, p0}), .div_ext, .fb_clk, .fb_target);
endmodule
