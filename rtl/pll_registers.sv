`timescale 1ns / 1fs
// APB register block

module pll_registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    /* verilator lint_off UNUSEDSIGNAL */
    // Reserved bits of the write data are ignored
    input  logic [31:0] pwdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0] prdata,
    output logic        pslverr,
    input  logic        lock,
    input  logic        cal_fail,
    input  logic        calibrating,
    input  logic [2:0]  band_in_use,
    input  logic [2:0]  icp_in_use,
    input  logic [3:0]  state_code,
    input  logic [11:0] count_low,
    input  logic [11:0] count_high,
    input  logic        out_en,
    output logic        enable,
    output logic        bypass,
    output logic        restart,
    output logic        band_override,
    output logic [2:0]  band_value,
    output logic        icp_override,
    output logic [2:0]  icp_value,
    output logic        cint_sel,
    output logic [1:0]  kv,
    output logic [3:0]  div_p,
    output logic        div_ext
);

    localparam logic [7:0] ADDR_CTRL   = 8'h00;
    localparam logic [7:0] ADDR_DIVIDE = 8'h04;
    localparam logic [7:0] ADDR_BAND   = 8'h08;
    localparam logic [7:0] ADDR_PUMP   = 8'h0C;
    localparam logic [7:0] ADDR_ANALOG = 8'h10;
    localparam logic [7:0] ADDR_STATUS = 8'h14;
    localparam logic [7:0] ADDR_COUNTS = 8'h18;

    logic [4:0]  divide;
    logic        cint_sel_value;
    logic [1:0]  kv_value;
    logic [31:0] read_value;
    logic        mapped;
    logic        writable;
    logic        divide_valid;
    logic        refused;
    logic        setup;
    logic        write_access;
    logic        restarting_write;

    // Decode the address
    always_comb begin
        read_value = '0;
        mapped     = 1'b1;
        writable   = 1'b1;
        case (paddr)
            ADDR_CTRL:   read_value = {30'd0, bypass, enable};
            ADDR_DIVIDE: read_value = {27'd0, divide};
            ADDR_BAND:   read_value = {23'd0, band_override, 5'd0, band_value};
            ADDR_PUMP:   read_value = {23'd0, icp_override, 5'd0, icp_value};
            ADDR_ANALOG: read_value = {26'd0, kv_value, 3'd0, cint_sel_value};
            ADDR_STATUS: begin
                read_value = {12'd0, state_code, 5'd0, icp_in_use, 1'b0, band_in_use,
                              1'b0, calibrating, cal_fail, lock};
                writable   = 1'b0;
            end
            ADDR_COUNTS: begin
                read_value = {4'd0, count_high, 4'd0, count_low};
                writable   = 1'b0;
            end
            default: begin
                mapped   = 1'b0;
                writable = 1'b0;
            end
        endcase
    end

    // Refuse unmapped addresses, read-only writes and N outside 12 to 16
    assign divide_valid = pwdata[4:0] >= 5'd12 && pwdata[4:0] <= 5'd16;
    assign refused      = !mapped || (pwrite && !writable)
                          || (pwrite && paddr == ADDR_DIVIDE && !divide_valid);

    assign setup            = psel && !penable;
    assign write_access     = psel && penable && pwrite && !pslverr;
    assign restarting_write = write_access && paddr != ADDR_CTRL;

    // Answer in the setup phase, so prdata and pslverr come from flops in the access phase
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            prdata  <= '0;
            pslverr <= 1'b0;
        end else if (setup) begin
            prdata  <= pwrite ? '0 : read_value;
            pslverr <= refused;
        end else if (psel && penable) begin
            pslverr <= 1'b0;
        end

    // Write at the end of the access phase
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enable         <= 1'b1;
            bypass         <= 1'b0;
            divide         <= 5'd16;
            band_override  <= 1'b0;
            band_value     <= '0;
            icp_override   <= 1'b0;
            icp_value      <= '0;
            cint_sel_value <= 1'b0;
            kv_value       <= 2'd2;
            restart        <= 1'b0;
        end else begin
            restart <= restarting_write;
            if (write_access)
                case (paddr)
                    ADDR_CTRL:   {bypass, enable} <= pwdata[1:0];
                    ADDR_DIVIDE: divide <= pwdata[4:0];
                    ADDR_BAND:   {band_override, band_value} <= {pwdata[8], pwdata[2:0]};
                    ADDR_PUMP:   {icp_override, icp_value} <= {pwdata[8], pwdata[2:0]};
                    ADDR_ANALOG: {kv_value, cint_sel_value} <= {pwdata[5:4], pwdata[0]};
                    default: ;
                endcase
        end

    // Apply gain and divide codes only while the output is gated
    // N = 12 to 15 uses three cells (p = N - 8), N = 16 all four with p = 0.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cint_sel <= 1'b0;
            kv       <= 2'd2;
            div_p    <= 4'd0;
            div_ext  <= 1'b1;
        end else if (!out_en) begin
            cint_sel <= cint_sel_value;
            kv       <= kv_value;
            div_ext  <= divide == 5'd16;
            div_p    <= divide == 5'd16 ? 4'd0 : 4'(divide - 5'd8);
        end

endmodule
