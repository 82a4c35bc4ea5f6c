`timescale 1ns / 1fs
// Controller top whose parameter list lacks the trim target
module pll_ctrl #(
    parameter int PRECHARGE_CYCLES = 256,
    parameter int SETTLE_CYCLES    = 32,
    parameter int COUNT_CYCLES     = 512,
    parameter int LOCK_WINDOW      = 64
) (
    input logic ref_clk
);
endmodule
