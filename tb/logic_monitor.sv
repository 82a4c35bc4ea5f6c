`timescale 1ns / 1fs
// Controller output monitor

module logic_monitor (
    input logic       ref_clk,
    input logic       rst_n,
    input logic       pd,
    input logic       cp_en,
    input logic       pre_en,
    input logic [1:0] pre_sel,
    input logic       cint_sel,
    input logic [1:0] kv,
    input logic [3:0] div_p,
    input logic       div_ext,
    input logic [2:0] band,
    input logic [2:0] icp,
    input logic       out_en,
    input logic       lock,
    input logic       cal_fail
);

    int          failures = 0;
    int          reported = 0;
    logic        out_en_before;
    logic [13:0] codes;
    logic [13:0] codes_before;
    logic [21:0] controls;
    logic        started = 1'b0;

    assign codes    = {cint_sel, kv, div_p, div_ext, band, icp};
    assign controls = {pd, cp_en, pre_en, pre_sel, codes, out_en, lock, cal_fail};

    task automatic fail(input string message);
        failures++;
        if (reported < 20)
            $display("logic_monitor: FAIL at %.0f ns: %s", $realtime, message);
        reported++;
    endtask

    // Check the controls after every reference edge
    always @(posedge ref_clk) begin
        #1;
        if (!rst_n) begin
            started = 1'b0;
        end else begin
            // Icarus misreads $isunknown of a concatenation, so it is given a named vector
            if ($isunknown(controls))
                fail("unknown controller output");
            if (out_en && (!lock || !cp_en || pre_en || pd || cal_fail))
                fail("out_en high outside lock");
            if (lock != out_en)
                fail("lock and out_en differ");
            if (cal_fail && (!pre_en || pre_sel != 2'b00 || cp_en || pd || out_en))
                fail("cal_fail without the 0.90 V hold");
            if (pre_en && cp_en)
                fail("pump enabled against the precharge ladder");
            if (pd && (out_en || cp_en))
                fail("output or pump enabled in power-down");
            if (started && codes != codes_before && (out_en || out_en_before))
                fail($sformatf("analog code changed with out_en high (%h to %h)", codes_before, codes));
            started = 1'b1;
        end
        codes_before  = codes;
        out_en_before = out_en;
    end

endmodule
