`timescale 1ns / 1fs
// Controller reset test

module reset_tb;

    localparam int OUTPUT_BITS = 57;

    logic        ref_clk = 1'b0;
    logic        ref_run = 1'b0;
    logic        fb_clk  = 1'bx;
    logic        fb_run  = 1'b0;
    logic        rst_n;
    logic        psel    = 1'bx;
    logic        penable = 1'bx;
    logic        pwrite  = 1'bx;
    logic [7:0]  paddr   = 'x;
    logic [31:0] pwdata  = 'x;

    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic        pd;
    logic        cp_en;
    logic        pre_en;
    logic        cint_sel;
    logic        div_ext;
    logic        out_en;
    logic        bypass;
    logic [1:0]  pre_sel;
    logic [2:0]  band;
    logic [2:0]  icp;
    logic [1:0]  kv;
    logic [3:0]  div_p;
    logic        lock;
    logic        cal_fail;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown_seen = '0;
    int                     checks = 0;

    pll_ctrl dut (.*);

    assign outputs = {prdata, pready, pslverr, pd, cp_en, pre_en, cint_sel, div_ext, out_en,
                      bypass, pre_sel, band, icp, kv, div_p, lock, cal_fail};

    // Clocks that can be stopped
    always #10 if (ref_run) ref_clk = !ref_clk;
    always #7.3 if (fb_run) fb_clk = !fb_clk;

    // Record every output bit that is X or Z
    task automatic check(input string phase);
        logic [OUTPUT_BITS-1:0] unknown;
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            unknown[bit_index] = $isunknown(outputs[bit_index]);
        if (unknown != '0)
            $display("reset_tb: unknown outputs %b in %s", unknown, phase);
        unknown_seen |= unknown;
        checks++;
    endtask

    task automatic cycles(input int count, input string phase);
        repeat (count) begin
            @(posedge ref_clk);
            #1 check(phase);
        end
    endtask

    task automatic inputs_at(input logic level);
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = level;
        paddr   = {8{level}};
        pwdata  = {32{level}};
    endtask

    // Name the signals of a bit mask
    function automatic string names(input logic [OUTPUT_BITS-1:0] mask);
        string text = "";
        string labels[17] = '{"prdata", "pready", "pslverr", "pd", "cp_en", "pre_en", "cint_sel",
                               "div_ext", "out_en", "bypass", "pre_sel", "band", "icp", "kv",
                               "div_p", "lock", "cal_fail"};
        int    widths[17] = '{32, 1, 1, 1, 1, 1, 1, 1, 1, 1, 2, 3, 3, 2, 4, 1, 1};
        int    top = OUTPUT_BITS;
        for (int index = 0; index < 17; index++) begin
            if ((mask >> (top - widths[index])) & ((1 << widths[index]) - 1))
                text = {text, " ", labels[index]};
            top -= widths[index];
        end
        return text;
    endfunction

    initial begin
        $display("reset_tb: reset asserted with no clock and unknown inputs");
        rst_n = 1'b0;
        #1 check("reset without clock");

        $display("reset_tb: clocks running, inputs unknown");
        ref_run = 1'b1;
        fb_run  = 1'b1;
        fb_clk  = 1'b0;
        cycles(4, "reset with unknown inputs");

        $display("reset_tb: inputs low, then high, during reset");
        inputs_at(1'b0);
        cycles(4, "reset with inputs low");
        inputs_at(1'b1);
        cycles(4, "reset with inputs high");

        $display("reset_tb: release with inputs high");
        rst_n = 1'b1;
        cycles(400, "after release, inputs high");

        $display("reset_tb: assert again without a clock edge");
        #3 rst_n = 1'b0;
        #1 check("asynchronous assert");
        inputs_at(1'b0);
        cycles(4, "second reset with inputs low");

        $display("reset_tb: release with inputs low");
        rst_n = 1'b1;
        cycles(400, "after release, inputs low");

        $display("reset_tb: %0d checks", checks);
        if (unknown_seen != '0)
            $display("reset_tb: outputs seen unknown:%s", names(unknown_seen));
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $finish;
    end

endmodule
