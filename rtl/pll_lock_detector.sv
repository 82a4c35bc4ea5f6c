`timescale 1ns / 1fs
// Lock detector

module pll_lock_detector #(
    parameter int LOCK_WINDOW = 64
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        window_end,
    input  logic [11:0] count,
    output logic        reached,
    output logic        lost
);

    logic [1:0] good_windows;
    logic       match;

    // Any difference from the reference count is a slip
    assign match = count == 12'(LOCK_WINDOW);

    assign reached = window_end && match && good_windows == 2'd3;
    assign lost    = window_end && !match;

    // Count good windows in a row
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            good_windows <= '0;
        else if (!enable)
            good_windows <= '0;
        else if (window_end)
            good_windows <= !match ? 2'd0 : (good_windows == 2'd3 ? 2'd3 : good_windows + 2'd1);

endmodule
