`timescale 1ns / 1fs
// Phase step on the model with fixed codes
module model_step;
  import pll_params::*;

  localparam real PERIOD = 20.0;
  localparam real HALF = 10.0;

  string trace_path;
  int trace_file, divide, cycles, refs;
  real temp_c, supply, step, ref_start;
  logic ref_clk = 1'b0;
  logic cp_en = 1'b0;
  logic running = 1'b0;
  logic recording = 1'b0;
  logic [2:0] band_code = 3'd0, icp_code = 3'd0;
  logic [1:0] kv_code = 2'd2;
  logic cint_code = 1'b0, ext_code = 1'b1;
  logic [3:0] p_code = 4'd0;
  logic clk_out, clk_vco, fb_clk;
  real vctrl, vint;

  pll_model core (
    .vdda(supply), .vssa(0.0), .ref_clk, .pd(1'b0), .cp_en, .pre_en(1'b0),
    .pre_sel0(1'b0), .pre_sel1(1'b0),
    .band0(band_code[0]), .band1(band_code[1]), .band2(band_code[2]),
    .icp0(icp_code[0]), .icp1(icp_code[1]), .icp2(icp_code[2]), .cint_sel(cint_code),
    .kv0(kv_code[0]), .kv1(kv_code[1]),
    .p0(p_code[0]), .p1(p_code[1]), .p2(p_code[2]), .p3(p_code[3]), .div_ext(ext_code),
    .out_en(1'b0), .bypass(1'b0), .clk_out, .clk_vco, .fb_clk, .vctrl, .vint, .temp_c
  );

  function automatic real now_s();
    real ns;
    ns = $realtime;
    return ns * 1.0e-9;
  endfunction

  function automatic int plus_int(string name, int fallback);
    int value;
    if (!$value$plusargs({name, "=%d"}, value)) value = fallback;
    return value;
  endfunction

  function automatic real plus_real(string name, real fallback);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) value = fallback;
    return value;
  endfunction

  // Reference clock, 50 MHz, its first rising edge at ref_start
  initial begin
    wait (running);
    #((ref_start - now_s()) * 1.0e9);
    forever begin
      ref_clk = 1'b1;
      #(HALF) ref_clk = 1'b0;
      #(HALF);
    end
  end

  // Record every comparison, with vctrl at it
  always @(posedge core.ref_pfd)
    if (recording) begin
      $fdisplay(trace_file, "ref %.15e", now_s());
      $fdisplay(trace_file, "vctrl %.15e %.9f", now_s(), vctrl);
      refs++;
    end
  always @(posedge fb_clk) if (recording) $fdisplay(trace_file, "fb %.15e", now_s());

  // Free-running core, then the reference placed so that fb_clk lags by step at the first
  // comparison, with the detector enabled half a period before it
  initial begin
    real first, second, fb_period, compare, enable_at;
    wait (loaded);
    supply = vdda;
    temp_c = plus_real("temp_c", temp_corner);
    divide = plus_int("divide", 16);
    ext_code = divide >= 16;
    p_code = divide >= 16 ? 4'(divide - 16) : 4'(divide - 8);
    band_code = 3'(plus_int("band", 0));
    icp_code = 3'(plus_int("icp", 3));
    kv_code = 2'(plus_int("kv", 2));
    if (((kv_codes >> kv_code) & 1) == 0)
      $fatal(1, "model_step: kv = %0d is selected, but its gain ratio was not measured", kv_code);
    cint_code = 1'(plus_int("cint_sel", 0));
    step = plus_real("step_s", 1.25e-9);
    cycles = plus_int("cycles", 100);
    if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "model_step: give +trace=FILE");
    trace_file = $fopen(trace_path, "w");
    if (trace_file == 0) $fatal(1, "model_step: cannot write %s", trace_path);

    // Period of fb_clk, skipping the cycle in which the codes were set
    repeat (2) @(posedge fb_clk);
    first = now_s();
    @(posedge fb_clk);
    second = now_s();
    fb_period = second - first;

    // First comparison at least three reference periods ahead
    compare = second + fb_period;
    while (compare - step - t_ref_pfd - 3.0 * PERIOD * 1.0e-9 < now_s()) compare += fb_period;
    compare -= step;
    enable_at = compare - 0.5 * PERIOD * 1.0e-9;
    ref_start = compare - t_ref_pfd - 3.0 * PERIOD * 1.0e-9;
    running = 1'b1;
    #((enable_at - now_s()) * 1.0e9);
    cp_en = 1'b1;
    recording = 1'b1;
    wait (refs >= cycles);

    // Keep the feedback edge of the last comparison
    #(0.75 * PERIOD);
    recording = 1'b0;
    $fclose(trace_file);
    $display("cycles = %0d", refs);
    $display("free_period_s = %.10g", fb_period);
    $display("start_vctrl = %.10g", vctrl_start);
    $display("done = 1");
    $finish;
  end
endmodule
