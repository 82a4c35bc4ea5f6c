`timescale 1ns / 1fs
// Clock generator: controller and analog core model
module pll (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic        clk_out,
  output logic        lock,
  output logic        cal_fail,
  input  real         temp_c
);
  import pll_params::*;

  // Nets, so that a bench can force the controls on the core
  wire pd, cp_en, pre_en, cint_sel, div_ext, out_en, bypass, fb_clk, clk_vco;
  wire [1:0] pre_sel, kv;
  wire [2:0] band, icp;
  wire [3:0] div_p;
  real vctrl, vint, supply;

  // Supply of the characterisation, taken once the parameters are in. Icarus does not pass
  // a package variable through a port.
  initial begin
    supply = 0.0;
    wait (loaded);
    supply = vdda;
  end

  pll_ctrl ctrl (
    .ref_clk, .rst_n, .fb_clk,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .pd, .cp_en, .pre_en, .cint_sel, .div_ext, .out_en, .bypass,
    .pre_sel, .band, .icp, .kv, .div_p,
    .lock, .cal_fail
  );

  pll_model core (
    .vdda(supply), .vssa(0.0), .ref_clk, .pd, .cp_en, .pre_en,
    .pre_sel0(pre_sel[0]), .pre_sel1(pre_sel[1]),
    .band0(band[0]), .band1(band[1]), .band2(band[2]),
    .icp0(icp[0]), .icp1(icp[1]), .icp2(icp[2]),
    .cint_sel, .kv0(kv[0]), .kv1(kv[1]),
    .p0(div_p[0]), .p1(div_p[1]), .p2(div_p[2]), .p3(div_p[3]), .div_ext,
    .out_en, .bypass, .clk_out, .clk_vco, .fb_clk, .vctrl, .vint, .temp_c
  );
endmodule
