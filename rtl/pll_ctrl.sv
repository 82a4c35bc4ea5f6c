`timescale 1ns / 1fs
// Clock generator controller

module pll_ctrl #(
    parameter int PRECHARGE_CYCLES = 256,
    parameter int SETTLE_CYCLES    = 32,
    parameter int COUNT_CYCLES     = 512,
    parameter int LOCK_WINDOW      = 64,
    parameter int TRIM_TARGET      = 819
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        fb_clk,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic        pd,
    output logic        cp_en,
    output logic        pre_en,
    output logic        cint_sel,
    output logic        div_ext,
    output logic        out_en,
    output logic        bypass,
    output logic [1:0]  pre_sel,
    output logic [2:0]  band,
    output logic [2:0]  icp,
    output logic [1:0]  kv,
    output logic [3:0]  div_p,
    output logic        lock,
    output logic        cal_fail
);

    logic        rst_sync_n;
    logic [11:0] fb_gray;
    logic [11:0] fb_count;
    logic        enable;
    logic        restart;
    logic        band_override;
    logic [2:0]  band_value;
    logic        icp_override;
    logic [2:0]  icp_value;
    logic        calibrating;
    logic [3:0]  state_code;
    logic [11:0] count_low;
    logic [11:0] count_high;

    assign pready = 1'b1;

    // Reset release on ref_clk
    pll_reset_sync reset_sync (
        .clk        (ref_clk),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    // Feedback count and its crossing to ref_clk
    pll_feedback_counter #(
        .WIDTH (12)
    ) counter (
        .fb_clk (fb_clk),
        .rst_n  (rst_n),
        .gray   (fb_gray)
    );

    pll_count_crossing #(
        .WIDTH (12)
    ) crossing (
        .clk   (ref_clk),
        .rst_n (rst_sync_n),
        .gray  (fb_gray),
        .count (fb_count)
    );

    // Registers
    pll_registers registers (
        .clk           (ref_clk),
        .rst_n         (rst_sync_n),
        .psel          (psel),
        .penable       (penable),
        .pwrite        (pwrite),
        .paddr         (paddr),
        .pwdata        (pwdata),
        .prdata        (prdata),
        .pslverr       (pslverr),
        .lock          (lock),
        .cal_fail      (cal_fail),
        .calibrating   (calibrating),
        .band_in_use   (band),
        .icp_in_use    (icp),
        .state_code    (state_code),
        .count_low     (count_low),
        .count_high    (count_high),
        .out_en        (out_en),
        .enable        (enable),
        .bypass        (bypass),
        .restart       (restart),
        .band_override (band_override),
        .band_value    (band_value),
        .icp_override  (icp_override),
        .icp_value     (icp_value),
        .cint_sel      (cint_sel),
        .kv            (kv),
        .div_p         (div_p),
        .div_ext       (div_ext)
    );

    // Sequencer
    pll_sequencer #(
        .PRECHARGE_CYCLES (PRECHARGE_CYCLES),
        .SETTLE_CYCLES    (SETTLE_CYCLES),
        .COUNT_CYCLES     (COUNT_CYCLES),
        .LOCK_WINDOW      (LOCK_WINDOW),
        .TRIM_TARGET      (TRIM_TARGET)
    ) sequencer (
        .clk           (ref_clk),
        .rst_n         (rst_sync_n),
        .enable        (enable),
        .restart       (restart),
        .band_override (band_override),
        .band_value    (band_value),
        .icp_override  (icp_override),
        .icp_value     (icp_value),
        .fb_count      (fb_count),
        .pd            (pd),
        .pre_en        (pre_en),
        .pre_sel       (pre_sel),
        .cp_en         (cp_en),
        .out_en        (out_en),
        .lock          (lock),
        .cal_fail      (cal_fail),
        .calibrating   (calibrating),
        .band          (band),
        .icp           (icp),
        .state_code    (state_code),
        .count_low     (count_low),
        .count_high    (count_high)
    );

endmodule
