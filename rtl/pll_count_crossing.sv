`timescale 1ns / 1fs
// Feedback count crossing

module pll_count_crossing #(
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] sample;
    logic [WIDTH-1:0] stage;

    // Sample on the falling edge of ref_clk. In lock fb_clk rises about 2 ns after the rising
    // edge, so the sample sits 8 ns clear of every Gray change and each window count is exact.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) sample <= '0;
        else        sample <= gray;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) stage <= '0;
        else        stage <= sample;

    // Convert to binary
    for (genvar bit_index = 0; bit_index < WIDTH; bit_index++) begin : convert
        assign count[bit_index] = ^(stage >> bit_index);
    end

endmodule
