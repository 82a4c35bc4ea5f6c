`timescale 1ns / 1fs
// Controller bench with a behavioural oscillator

module logic_unit_tb;

    localparam real REF_PERIOD    = 20.0;
    localparam int  TARGET        = 512;
    localparam int  TRIM_TARGET   = 819;
    localparam int  LOCK_TIMEOUT  = 20000;
    localparam int  CYCLE_LIMIT   = 400000;
    localparam int  STATE_OFF     = 1;
    localparam int  STATE_LOCKED  = 12;
    localparam int  STATE_FAILED  = 14;

    localparam logic [7:0] ADDR_CTRL   = 8'h00;
    localparam logic [7:0] ADDR_DIVIDE = 8'h04;
    localparam logic [7:0] ADDR_BAND   = 8'h08;
    localparam logic [7:0] ADDR_PUMP   = 8'h0C;
    localparam logic [7:0] ADDR_ANALOG = 8'h10;
    localparam logic [7:0] ADDR_STATUS = 8'h14;
    localparam logic [7:0] ADDR_COUNTS = 8'h18;

    logic        ref_clk = 1'b0;
    logic        fb_clk  = 1'b0;
    logic        rst_n;
    logic        psel    = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite  = 1'b0;
    logic [7:0]  paddr   = '0;
    logic [31:0] pwdata  = '0;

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

    // Oscillator of the bench: MHz at 0.90 V for band 0, ratio between bands, slope per volt
    real scale       = 1.0;
    real first_band  = 560.0;
    real band_ratio  = 1.07;
    real gain        = 0.57;
    int  extra_pulses   = 0;
    int  missing_pulses = 0;

    int  failures = 0;
    int  cycle    = 0;

    // Oscillator slopes for the gain trim, from icp = 7 down to 0
    real slopes[6] = '{0.30, 0.40, 0.50, 0.70, 0.85, 1.00};

    pll_ctrl dut (.*);

    logic_monitor monitor (
        .ref_clk  (ref_clk),
        .rst_n    (rst_n),
        .pd       (pd),
        .cp_en    (cp_en),
        .pre_en   (pre_en),
        .pre_sel  (pre_sel),
        .cint_sel (cint_sel),
        .kv       (kv),
        .div_p    (div_p),
        .div_ext  (div_ext),
        .band     (band),
        .icp      (icp),
        .out_en   (out_en),
        .lock     (lock),
        .cal_fail (cal_fail)
    );

    always #(REF_PERIOD / 2) ref_clk = !ref_clk;

    // Stop a run that hangs
    always @(posedge ref_clk) begin
        cycle++;
        if (cycle > CYCLE_LIMIT)
            $fatal(1, "logic_unit_tb: no end after %0d reference cycles", CYCLE_LIMIT);
    end

    function automatic int divide_ratio();
        return div_ext ? 16 + int'(div_p) : 8 + int'(div_p[2:0]);
    endfunction

    function automatic real vctrl_level();
        if (!pre_en)             return 0.90;
        if (pre_sel == 2'b01)    return 0.70;
        if (pre_sel == 2'b10)    return 1.10;
        return 0.90;
    endfunction

    function automatic real oscillator_mhz(input int band_code, input real vctrl);
        return scale * first_band * $pow(band_ratio, band_code) * (1.0 + gain * (vctrl - 0.90));
    endfunction

    // Count of fb_clk edges over one calibration window
    function automatic real expected_count(input int band_code, input real vctrl, input int divide);
        return oscillator_mhz(band_code, vctrl) / divide * TARGET * REF_PERIOD * 1.0e-3;
    endfunction

    // Free-running divided oscillator, or an ideal loop once the pump is on
    always begin
        if (pd !== 1'b0) begin
            fb_clk = 1'b0;
            wait (pd === 1'b0);
        end else if (cp_en && !pre_en) begin
            @(posedge ref_clk);
            if (missing_pulses > 0) begin
                missing_pulses--;
                #8;
            end else begin
                #2 fb_clk = 1'b1;
                #6 fb_clk = 1'b0;
            end
            if (extra_pulses > 0) begin
                extra_pulses--;
                #4 fb_clk = 1'b1;
                #3 fb_clk = 1'b0;
            end
        end else begin
            #(500.0e3 * divide_ratio() / oscillator_mhz(int'(band), vctrl_level()) / 1.0e3)
                fb_clk = !fb_clk;
        end
    end

    task automatic check(input logic condition, input string message);
        if (!condition) begin
            failures++;
            $display("logic_unit_tb: FAIL at %.0f ns: %s", $realtime, message);
        end
    endtask

    task automatic apb(input logic write, input logic [7:0] address, input logic [31:0] data,
                       output logic [31:0] read_data, output logic error);
        @(posedge ref_clk);
        #1;
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = write;
        paddr   = address;
        pwdata  = data;
        @(posedge ref_clk);
        #1;
        penable = 1'b1;
        #5;
        read_data = prdata;
        error     = pslverr;
        check(pready === 1'b1, "pready low");
        @(posedge ref_clk);
        #1;
        psel    = 1'b0;
        penable = 1'b0;
    endtask

    task automatic write_register(input logic [7:0] address, input logic [31:0] data);
        logic [31:0] ignored;
        logic        error;
        apb(1'b1, address, data, ignored, error);
        check(!error, $sformatf("write of %h to %h refused", data, address));
    endtask

    task automatic refused_write(input logic [7:0] address, input logic [31:0] data);
        logic [31:0] ignored;
        logic        error;
        apb(1'b1, address, data, ignored, error);
        check(error === 1'b1, $sformatf("write of %h to %h not refused", data, address));
    endtask

    task automatic read_register(input logic [7:0] address, output logic [31:0] data);
        logic error;
        apb(1'b0, address, 32'd0, data, error);
        check(!error, $sformatf("read of %h refused", address));
    endtask

    task automatic expect_register(input logic [7:0] address, input logic [31:0] value);
        logic [31:0] data;
        read_register(address, data);
        check(data === value, $sformatf("register %h reads %h, expected %h", address, data, value));
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge ref_clk);
        #1;
    endtask

    task automatic wait_lock(input string name, output int cycles);
        int start = cycle;
        while (!lock && cycle - start < LOCK_TIMEOUT)
            @(posedge ref_clk);
        #1;
        cycles = cycle - start;
        check(lock === 1'b1, $sformatf("%s: no lock within %0d cycles", name, LOCK_TIMEOUT));
    endtask

    // Expect lock to drop after a write, then to return
    task automatic relock(input string name, output int cycles);
        int start = cycle;
        wait_cycles(3);
        check(!lock && !out_en, $sformatf("%s: lock still high 3 cycles after the write", name));
        wait_lock(name, cycles);
        cycles += cycle - start;
    endtask

    task automatic wait_state(input int code, input int limit, input string name);
        int start = cycle;
        while (int'(dut.sequencer.state_code) != code && cycle - start < limit)
            @(posedge ref_clk);
        #1;
        check(int'(dut.sequencer.state_code) == code,
              $sformatf("%s: state %0d not reached within %0d cycles", name, code, limit));
    endtask

    // Reset, then leave the synchroniser two cycles before the first access
    task automatic reset_pulse(input int cycles);
        #3 rst_n = 1'b0;
        wait_cycles(cycles);
        rst_n = 1'b1;
        wait_cycles(3);
    endtask

    // Band that the search must choose, and a neighbour that a count of one less or more allows
    task automatic expected_band(input int divide, output int chosen, output int neighbour);
        real counts[8];
        for (int code = 0; code < 8; code++)
            counts[code] = expected_count(code, 0.90, divide);
        chosen = 7;
        for (int code = 7; code >= 0; code--)
            if (counts[code] >= TARGET)
                chosen = code;
        if (chosen > 0 && counts[chosen] >= TARGET
            && TARGET - counts[chosen-1] < counts[chosen] - TARGET)
            chosen = chosen - 1;
        neighbour = chosen;
        for (int code = 0; code < 8; code++)
            if (code != chosen && (code == chosen - 1 || code == chosen + 1)
                && magnitude(magnitude(counts[code] - TARGET) - magnitude(counts[chosen] - TARGET)) < 3.0)
                neighbour = code;
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // icp nearest the trim target for the counts in COUNTS, the larger code on a tie
    function automatic int nearest_icp(input int count_low, input int count_high);
        int best = 0;
        for (int code = 1; code < 8; code++)
            if (magnitude((4 + code) * (count_high - count_low) - TRIM_TARGET)
                <= magnitude((4 + best) * (count_high - count_low) - TRIM_TARGET))
                best = code;
        return best;
    endfunction

    // Check a locked loop against STATUS, COUNTS and the bench's oscillator
    task automatic check_locked(input int divide, input string name, input int band_wanted,
                                input int icp_wanted);
        logic [31:0] status;
        logic [31:0] counts;
        int          chosen;
        int          neighbour;
        int          count_low;
        int          count_high;
        read_register(ADDR_STATUS, status);
        read_register(ADDR_COUNTS, counts);
        count_low  = int'(counts[11:0]);
        count_high = int'(counts[27:16]);
        check(status[0] && out_en, $sformatf("%s: lock or out_en low", name));
        check(!status[1] && !status[2], $sformatf("%s: cal_fail or calibrating set in lock", name));
        check(int'(status[19:16]) == STATE_LOCKED, $sformatf("%s: state %0d", name, status[19:16]));
        check(status[6:4] == band && status[10:8] == icp,
              $sformatf("%s: STATUS band %0d icp %0d, outputs %0d %0d", name, status[6:4],
                        status[10:8], band, icp));
        check(divide_ratio() == divide, $sformatf("%s: divider pins give N = %0d", name, divide_ratio()));
        expected_band(divide, chosen, neighbour);
        if (band_wanted >= 0)
            check(int'(band) == band_wanted, $sformatf("%s: band %0d, override %0d", name, band, band_wanted));
        else
            check(int'(band) == chosen || int'(band) == neighbour,
                  $sformatf("%s: band %0d, nearest is %0d", name, band, chosen));
        check(count_low <= TARGET && TARGET <= count_high,
              $sformatf("%s: target outside counts %0d and %0d", name, count_low, count_high));
        check(magnitude(count_low - expected_count(int'(band), 0.70, divide)) < 2.0
              && magnitude(count_high - expected_count(int'(band), 1.10, divide)) < 2.0,
              $sformatf("%s: counts %0d and %0d, bench expects %.1f and %.1f", name, count_low,
                        count_high, expected_count(int'(band), 0.70, divide),
                        expected_count(int'(band), 1.10, divide)));
        if (icp_wanted >= 0)
            check(int'(icp) == icp_wanted, $sformatf("%s: icp %0d, override %0d", name, icp, icp_wanted));
        else
            check(int'(icp) == nearest_icp(count_low, count_high),
                  $sformatf("%s: icp %0d, nearest is %0d for counts %0d and %0d", name, icp,
                            nearest_icp(count_low, count_high), count_low, count_high));
        $display("logic_unit_tb: %s: band %0d icp %0d counts %0d and %0d", name, band, icp,
                 count_low, count_high);
    endtask

    task automatic expect_failure(input string name);
        logic [31:0] status;
        wait_state(STATE_FAILED, LOCK_TIMEOUT, name);
        wait_cycles(2000);
        read_register(ADDR_STATUS, status);
        check(status[1] && cal_fail && !status[0] && !out_en,
              $sformatf("%s: STATUS %h, cal_fail %b, out_en %b", name, status, cal_fail, out_en));
        check(pre_en && pre_sel == 2'b00 && !cp_en,
              $sformatf("%s: not held at 0.90 V", name));
        $display("logic_unit_tb: %s: cal_fail held in band %0d", name, band);
    endtask

    initial begin
        int          lock_cycles;
        logic [31:0] data;
        logic        error;

        $display("logic_unit_tb: reset values");
        rst_n = 1'b0;
        wait_cycles(4);
        rst_n = 1'b1;
        wait_cycles(3);
        expect_register(ADDR_CTRL, 32'h1);
        expect_register(ADDR_DIVIDE, 32'd16);
        expect_register(ADDR_BAND, 32'h0);
        expect_register(ADDR_PUMP, 32'h0);
        expect_register(ADDR_ANALOG, 32'h20);
        expect_register(ADDR_COUNTS, 32'h0);
        check(kv == 2'd2 && !cint_sel && div_ext && div_p == 4'd0 && !bypass,
              "analog codes after reset");

        $display("logic_unit_tb: refused accesses");
        refused_write(ADDR_DIVIDE, 32'd11);
        refused_write(ADDR_DIVIDE, 32'd17);
        refused_write(ADDR_DIVIDE, 32'd31);
        refused_write(ADDR_STATUS, 32'h1);
        refused_write(ADDR_COUNTS, 32'h1);
        refused_write(8'h1C, 32'h1);
        refused_write(8'h02, 32'h1);
        apb(1'b0, 8'h20, 32'd0, data, error);
        check(error === 1'b1, "read of an unmapped address not refused");
        expect_register(ADDR_DIVIDE, 32'd16);

        $display("logic_unit_tb: reset to lock at N = 16");
        wait_lock("N = 16 from reset", lock_cycles);
        $display("logic_unit_tb: N = 16 locked %0d cycles after the reset", cycle - 4);
        check_locked(16, "N = 16 from reset", -1, -1);

        for (int divide = 12; divide <= 16; divide++) begin
            $display("logic_unit_tb: reset, then N = %0d", divide);
            reset_pulse(3);
            write_register(ADDR_DIVIDE, divide);
            expect_register(ADDR_DIVIDE, divide);
            wait_lock($sformatf("N = %0d", divide), lock_cycles);
            $display("logic_unit_tb: N = %0d locked %0d cycles after the write", divide, lock_cycles);
            check_locked(divide, $sformatf("N = %0d", divide), -1, -1);
        end

        $display("logic_unit_tb: gain trim over oscillator slopes");
        for (int index = 0; index < 6; index++) begin
            gain = slopes[index];
            write_register(ADDR_DIVIDE, 14);
            relock($sformatf("slope %.2f", gain), lock_cycles);
            check_locked(14, $sformatf("slope %.2f", gain), -1, -1);
        end
        gain = 0.57;
        write_register(ADDR_DIVIDE, 14);
        relock("nominal slope", lock_cycles);

        $display("logic_unit_tb: band and icp overrides");
        write_register(ADDR_BAND, 32'h104);
        relock("band override", lock_cycles);
        check_locked(14, "band override", 4, -1);
        write_register(ADDR_PUMP, 32'h106);
        relock("band and icp override", lock_cycles);
        check_locked(14, "band and icp override", 4, 6);
        expect_register(ADDR_BAND, 32'h104);
        expect_register(ADDR_PUMP, 32'h106);
        write_register(ADDR_BAND, 32'h0);
        write_register(ADDR_PUMP, 32'h0);
        relock("overrides cleared", lock_cycles);
        check_locked(14, "overrides cleared", -1, -1);

        $display("logic_unit_tb: no band reaches N = 16");
        scale = 0.6;
        write_register(ADDR_DIVIDE, 16);
        wait_cycles(3);
        expect_failure("slow oscillator");
        check(band == 3'd7, "slow oscillator: band 7 not chosen");
        write_register(ADDR_CTRL, 32'h3);
        wait_cycles(3);
        check(bypass && cal_fail, "bypass with cal_fail");
        write_register(ADDR_CTRL, 32'h1);
        check(cal_fail, "CTRL write left the cal_fail hold");
        scale = 1.8;
        write_register(ADDR_DIVIDE, 16);
        wait_cycles(3);
        check(!cal_fail, "cal_fail kept after a restart");
        expect_failure("fast oscillator");
        check(band == 3'd0, "fast oscillator: band 0 not chosen");
        scale = 1.0;
        write_register(ADDR_DIVIDE, 16);
        wait_cycles(3);
        wait_lock("after cal_fail", lock_cycles);
        check_locked(16, "after cal_fail", -1, -1);

        $display("logic_unit_tb: slips in lock");
        wait_cycles(300);
        extra_pulses = 1;
        wait_cycles(2 * 64 + 8);
        check(!lock && !out_en, "extra fb_clk edge: lock held");
        wait_lock("after an extra edge", lock_cycles);
        check_locked(16, "after an extra edge", -1, -1);
        wait_cycles(300);
        missing_pulses = 1;
        wait_cycles(2 * 64 + 8);
        check(!lock && !out_en, "missing fb_clk edge: lock held");
        wait_lock("after a missing edge", lock_cycles);

        $display("logic_unit_tb: writes in lock");
        write_register(ADDR_DIVIDE, 13);
        relock("N = 13 written in lock", lock_cycles);
        check_locked(13, "N = 13 written in lock", -1, -1);
        write_register(ADDR_ANALOG, 32'h11);
        wait_cycles(2);
        check(!out_en && kv == 2'd1 && cint_sel, "ANALOG write: out_en high or codes not applied");
        expect_register(ADDR_ANALOG, 32'h11);
        wait_lock("kv and cint_sel written in lock", lock_cycles);
        write_register(ADDR_ANALOG, 32'h20);
        relock("kv restored", lock_cycles);
        write_register(ADDR_CTRL, 32'h1);
        wait_cycles(4);
        check(lock, "CTRL write with enable unchanged dropped lock");

        $display("logic_unit_tb: bypass");
        write_register(ADDR_CTRL, 32'h3);
        check(bypass && lock, "bypass in lock");
        write_register(ADDR_DIVIDE, 14);
        wait_cycles(200);
        check(bypass && !out_en, "bypass during recalibration");
        write_register(ADDR_CTRL, 32'h1);
        check(!bypass, "bypass cleared");
        wait_lock("after bypass", lock_cycles);

        $display("logic_unit_tb: power-down in mid-calibration");
        write_register(ADDR_DIVIDE, 15);
        wait_cycles(1500);
        write_register(ADDR_CTRL, 32'h0);
        wait_cycles(2);
        check(pd && !out_en && !cp_en && !pre_en, "power-down not applied");
        check(int'(dut.sequencer.state_code) == STATE_OFF, "power-down: state not OFF");
        wait_cycles(500);
        check(pd && !lock, "power-down not held");
        write_register(ADDR_CTRL, 32'h1);
        wait_lock("after power-down", lock_cycles);
        check_locked(15, "after power-down", -1, -1);
        write_register(ADDR_CTRL, 32'h0);
        wait_cycles(3);
        check(pd && !out_en && !lock, "power-down from lock");
        write_register(ADDR_CTRL, 32'h1);
        wait_lock("after power-down from lock", lock_cycles);

        $display("logic_unit_tb: reset in mid-calibration");
        write_register(ADDR_DIVIDE, 12);
        wait_cycles(5000);
        #3 rst_n = 1'b0;
        #2 check(pd && !out_en && !pre_en && !cp_en && kv == 2'd2 && div_ext, "outputs in reset");
        wait_cycles(3);
        rst_n = 1'b1;
        wait_cycles(3);
        expect_register(ADDR_DIVIDE, 32'd16);
        wait_lock("after reset in calibration", lock_cycles);
        check_locked(16, "after reset in calibration", -1, -1);

        failures += monitor.failures;
        $display("logic_unit_tb: %0d monitor failures, %0d cycles", monitor.failures, cycle);
        $display("unit_failures = %0d", failures);
        $finish;
    end

endmodule
