`timescale 1ns / 1fs
// Feedback clock counter

module pll_feedback_counter #(
    parameter int WIDTH = 12
) (
    input  logic             fb_clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

    logic             fb_rst_n;
    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] binary_next;

    // Release reset in the fb_clk domain
    pll_reset_sync reset_sync (
        .clk        (fb_clk),
        .rst_n      (rst_n),
        .rst_sync_n (fb_rst_n)
    );

    assign binary_next = binary + 1'b1;

    // Count edges and keep a registered Gray copy for the crossing
    always_ff @(posedge fb_clk or negedge fb_rst_n)
        if (!fb_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end

endmodule
