`timescale 1ns / 1fs
// Controller bench around the model

module logic_tb;

    // The model's clamp limits of vctrl, written by the ramp case
    import pll_params::vctrl_min;
    import pll_params::vctrl_max;

    localparam real REF_PERIOD   = 20.0;
    localparam int  LOCK_TIMEOUT = 30000;
    localparam int  CYCLE_LIMIT  = 1000000;
    localparam int  WINDOW       = 64;
    localparam int  SLIP_LIMIT   = 2 * WINDOW + 4;
    localparam int  RAMP_CYCLES  = 20000;

    localparam int STATE_OFF           = 1;
    localparam int STATE_PRECHARGE     = 2;
    localparam int STATE_SEARCH_SETTLE = 3;
    localparam int STATE_SEARCH_COUNT  = 4;
    localparam int STATE_HIGH_COUNT    = 8;
    localparam int STATE_LOCKED        = 12;
    localparam int STATE_FAILED        = 14;

    localparam logic [7:0] ADDR_CTRL   = 8'h00;
    localparam logic [7:0] ADDR_DIVIDE = 8'h04;
    localparam logic [7:0] ADDR_BAND   = 8'h08;
    localparam logic [7:0] ADDR_PUMP   = 8'h0C;
    localparam logic [7:0] ADDR_ANALOG = 8'h10;
    localparam logic [7:0] ADDR_STATUS = 8'h14;
    localparam logic [7:0] ADDR_COUNTS = 8'h18;

    logic        ref_clk = 1'b0;
    logic        rst_n;
    logic        psel    = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite  = 1'b0;
    logic [7:0]  paddr   = '0;
    logic [31:0] pwdata  = '0;
    real         temp_c  = 27.0;

    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic        clk_out;
    logic        lock;
    logic        cal_fail;

    int    failures    = 0;
    int    cycle       = 0;
    int    released_at = 0;
    string test_case;

    pll dut (.*);

    logic_monitor monitor (
        .ref_clk  (ref_clk),
        .rst_n    (rst_n),
        .pd       (dut.ctrl.pd),
        .cp_en    (dut.ctrl.cp_en),
        .pre_en   (dut.ctrl.pre_en),
        .pre_sel  (dut.ctrl.pre_sel),
        .cint_sel (dut.ctrl.cint_sel),
        .kv       (dut.ctrl.kv),
        .div_p    (dut.ctrl.div_p),
        .div_ext  (dut.ctrl.div_ext),
        .band     (dut.ctrl.band),
        .icp      (dut.ctrl.icp),
        .out_en   (dut.ctrl.out_en),
        .lock     (dut.ctrl.lock),
        .cal_fail (dut.ctrl.cal_fail)
    );

    always #(REF_PERIOD / 2) ref_clk = !ref_clk;

    // Stop a run that hangs
    always @(posedge ref_clk) begin
        cycle++;
        if (cycle > CYCLE_LIMIT)
            $fatal(1, "logic_tb: no end after %0d reference cycles", CYCLE_LIMIT);
    end

    // Output and feedback edges, counted by the bench itself
    int clk_out_edges = 0;
    int fb_edges      = 0;
    int ref_edges     = 0;
    int slip          = 0;

    always @(posedge clk_out) clk_out_edges++;
    always @(posedge dut.ctrl.fb_clk) fb_edges++;
    always @(posedge ref_clk) ref_edges++;

    // Feedback edges less reference edges, sampled where the controller samples them
    always @(negedge ref_clk) slip = fb_edges - ref_edges;

    function automatic int state_now();
        return int'(dut.ctrl.sequencer.state_code);
    endfunction

    task automatic check(input logic condition, input string message);
        if (!condition) begin
            failures++;
            $display("logic_tb: FAIL at %.0f ns in %s: %s", $realtime, test_case, message);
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

    task automatic read_register(input logic [7:0] address, output logic [31:0] data);
        logic error;
        apb(1'b0, address, 32'd0, data, error);
        check(!error, $sformatf("read of %h refused", address));
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge ref_clk);
        #1;
    endtask

    // Reset, then leave the synchroniser two cycles before the first access
    task automatic reset_pulse(input int cycles);
        #3 rst_n = 1'b0;
        wait_cycles(cycles);
        rst_n       = 1'b1;
        released_at = cycle;
        wait_cycles(3);
    endtask

    task automatic wait_lock(input string name, output int cycles);
        int start = cycle;
        while (!lock && cycle - start < LOCK_TIMEOUT)
            @(posedge ref_clk);
        #1;
        cycles = cycle - start;
        check(lock === 1'b1, $sformatf("%s: no lock within %0d cycles", name, LOCK_TIMEOUT));
    endtask

    task automatic wait_state(input int code, input int limit, input string name);
        int start = cycle;
        while (state_now() != code && cycle - start < limit)
            @(posedge ref_clk);
        #1;
        check(state_now() == code, $sformatf("%s: state %0d not reached within %0d cycles",
                                             name, code, limit));
    endtask

    // clk_out edges over a number of reference cycles
    task automatic output_edges(input int cycles, output int edges);
        int start;
        @(posedge ref_clk);
        start = clk_out_edges;
        repeat (cycles) @(posedge ref_clk);
        edges = clk_out_edges - start;
        #1;
    endtask

    // clk_out follows ref_clk: high in the middle of its high phase, low in the low phase
    task automatic check_bypass(input int cycles, input string name);
        int edges;
        int wrong = 0;
        int start = clk_out_edges;
        repeat (cycles) begin
            @(posedge ref_clk);
            #5 if (clk_out !== 1'b1) wrong++;
            @(negedge ref_clk);
            #5 if (clk_out !== 1'b0) wrong++;
        end
        edges = clk_out_edges - start;
        check(wrong == 0 && edges >= cycles - 1 && edges <= cycles + 1,
              $sformatf("%s: clk_out is not ref_clk (%0d wrong samples, %0d edges in %0d cycles)",
                        name, wrong, edges, cycles));
    endtask

    task automatic check_gated(input int cycles, input string name);
        int edges;
        output_edges(cycles, edges);
        check(edges == 0, $sformatf("%s: %0d clk_out edges with the output gated", name, edges));
    endtask

    // Lock, out_en, STATUS and the output frequency of a locked loop
    task automatic check_locked(input int divide, input string name);
        logic [31:0] status;
        logic [31:0] counts;
        int          edges;
        read_register(ADDR_STATUS, status);
        read_register(ADDR_COUNTS, counts);
        check(lock && dut.ctrl.out_en && !cal_fail,
              $sformatf("%s: lock %b out_en %b cal_fail %b", name, lock, dut.ctrl.out_en, cal_fail));
        check(status[0] && !status[1] && !status[2] && int'(status[19:16]) == STATE_LOCKED,
              $sformatf("%s: STATUS %h in lock", name, status));
        check(status[6:4] == dut.ctrl.band && status[10:8] == dut.ctrl.icp,
              $sformatf("%s: STATUS band %0d icp %0d, core pins %0d %0d", name, status[6:4],
                        status[10:8], dut.ctrl.band, dut.ctrl.icp));
        output_edges(WINDOW, edges);
        check(edges >= WINDOW * divide - 1 && edges <= WINDOW * divide + 1,
              $sformatf("%s: %0d clk_out edges in %0d reference cycles, expected %0d", name,
                        edges, WINDOW, WINDOW * divide));
        $display("logic_tb: %s: band %0d icp %0d counts %0d and %0d, %0d clk_out edges in %0d cycles",
                 name, status[6:4], status[10:8], counts[11:0], counts[27:16], edges, WINDOW);
    endtask

    // Expect out_en to drop and the sequencer to start again from precharge
    task automatic expect_restart(input string name);
        int start = cycle;
        while (state_now() != STATE_PRECHARGE && cycle - start < SLIP_LIMIT)
            @(posedge ref_clk);
        #1;
        check(state_now() == STATE_PRECHARGE && !dut.ctrl.out_en && !lock,
              $sformatf("%s: no restart from precharge within %0d cycles", name, SLIP_LIMIT));
    endtask

    // Lock from reset at each N
    task automatic lock_at_each_divide();
        int lock_cycles;
        test_case = "reset to lock";
        for (int divide = 12; divide <= 16; divide++) begin
            reset_pulse(4);
            write_register(ADDR_DIVIDE, divide);
            wait_lock($sformatf("N = %0d", divide), lock_cycles);
            $display("logic_tb: N = %0d locked %0d reference cycles after reset", divide,
                     cycle - released_at);
            check_locked(divide, $sformatf("N = %0d", divide));
        end
    endtask

    task automatic overrides();
        logic [31:0] status;
        int          lock_cycles;
        int          searched;
        int          chosen;
        test_case = "overrides";
        reset_pulse(4);
        write_register(ADDR_DIVIDE, 14);
        wait_lock("N = 14 searched", lock_cycles);
        chosen = int'(dut.ctrl.band);

        // Band override skips the search
        write_register(ADDR_BAND, 32'h100 | chosen);
        searched = 0;
        wait_cycles(3);
        while (!lock && cycle < CYCLE_LIMIT) begin
            @(posedge ref_clk);
            if (state_now() == STATE_SEARCH_SETTLE || state_now() == STATE_SEARCH_COUNT)
                searched++;
        end
        check(searched == 0, "band override: search states visited");
        check(int'(dut.ctrl.band) == chosen, "band override: band not applied");
        check_locked(14, "band override");

        // icp override skips the choice
        write_register(ADDR_PUMP, 32'h105);
        wait_cycles(3);
        wait_lock("icp override", lock_cycles);
        check(dut.ctrl.icp == 3'd5, "icp override: icp not applied");
        check_locked(14, "band and icp override");

        // A band that cannot reach the target still fails the window check
        write_register(ADDR_DIVIDE, 16);
        write_register(ADDR_BAND, 32'h100);
        wait_state(STATE_FAILED, LOCK_TIMEOUT, "band 0 override at N = 16");
        read_register(ADDR_STATUS, status);
        check(status[1] && cal_fail && !lock, "band 0 override at N = 16: cal_fail not flagged");
        check_gated(256, "band 0 override at N = 16");

        write_register(ADDR_BAND, 32'h0);
        write_register(ADDR_PUMP, 32'h0);
        wait_cycles(3);
        wait_lock("overrides cleared", lock_cycles);
        check_locked(16, "overrides cleared");
    endtask

    // Writes in lock recalibrate with the output gated and relock
    task automatic writes_in_lock();
        logic [31:0] data;
        int          lock_cycles;
        int          edges;
        test_case = "writes in lock";
        reset_pulse(4);
        write_register(ADDR_DIVIDE, 14);
        wait_lock("N = 14", lock_cycles);

        write_register(ADDR_DIVIDE, 15);
        expect_restart("N = 15 written");
        read_register(ADDR_STATUS, data);
        check(data[2] == 1'b1, "N = 15 written: STATUS not calibrating");
        check_gated(1000, "N = 15 written");
        wait_lock("N = 15 written", lock_cycles);
        check_locked(15, "N = 15 written");

        write_register(ADDR_ANALOG, 32'h30);
        expect_restart("kv = 3 written");
        check_gated(1000, "kv = 3 written");
        wait_lock("kv = 3 written", lock_cycles);
        check(dut.ctrl.kv == 2'd3, "kv = 3 not applied");
        check_locked(15, "kv = 3 written");

        write_register(ADDR_ANALOG, 32'h21);
        expect_restart("cint_sel = 1 written");
        wait_lock("cint_sel = 1 written", lock_cycles);
        check(dut.ctrl.cint_sel && dut.ctrl.kv == 2'd2, "cint_sel = 1, kv = 2 not applied");
        check_locked(15, "cint_sel = 1 written");

        write_register(ADDR_ANALOG, 32'h20);
        expect_restart("ANALOG restored");
        wait_lock("ANALOG restored", lock_cycles);
        output_edges(WINDOW, edges);
        check(edges >= WINDOW * 15 - 1, "ANALOG restored: output frequency");
    endtask

    // Clamp vctrl where it is, ramp the temperature and expect a slip to drop lock
    task automatic ramp_with_clamp();
        real clamped;
        real saved_min;
        real saved_max;
        int  first_slip;
        int  lock_lost;
        int  start_slip;
        int  lock_cycles;
        int  searched;
        int  trimmed;
        test_case = "clamped ramp";
        reset_pulse(4);
        write_register(ADDR_DIVIDE, 14);
        wait_lock("N = 14 before the ramp", lock_cycles);
        wait_cycles(500);

        clamped   = dut.core.vctrl;
        saved_min = vctrl_min;
        saved_max = vctrl_max;
        vctrl_min = clamped;
        vctrl_max = clamped;
        $display("logic_tb: vctrl clamped at %.4f V, ramp from 27 to 125 C in %0d cycles",
                 clamped, RAMP_CYCLES);

        // Release the clamp once lock drops, so that the recalibration sees a working loop
        first_slip = -1;
        lock_lost  = -1;
        start_slip = slip;
        searched   = 0;
        trimmed    = 0;
        for (int step = 1; step <= RAMP_CYCLES; step++) begin
            @(posedge ref_clk);
            temp_c = 27.0 + 98.0 * step / RAMP_CYCLES;
            if (first_slip < 0 && slip != start_slip)
                first_slip = cycle;
            if (lock_lost < 0 && !lock) begin
                lock_lost = cycle;
                vctrl_min = saved_min;
                vctrl_max = saved_max;
                $display("logic_tb: lock low at %.1f C, clamp released", temp_c);
            end
            if (lock_lost >= 0 && state_now() == STATE_SEARCH_COUNT)
                searched = 1;
            if (lock_lost >= 0 && state_now() == STATE_HIGH_COUNT)
                trimmed = 1;
        end
        vctrl_min = saved_min;
        vctrl_max = saved_max;

        $display("logic_tb: first slip at cycle %0d, lock low at cycle %0d", first_slip, lock_lost);
        check(first_slip >= 0, "no slip during the clamped ramp");
        check(lock_lost >= 0, "lock held through the clamped ramp");
        check(first_slip >= 0 && lock_lost >= 0 && lock_lost - first_slip <= SLIP_LIMIT,
              $sformatf("lock dropped %0d cycles after the first slip, limit %0d",
                        lock_lost - first_slip, SLIP_LIMIT));
        check(searched == 1 && trimmed == 1, "band search and gain trim not run again");
        wait_lock("relock at 125 C", lock_cycles);
        check_locked(14, "relock at 125 C");
        temp_c = 27.0;
    endtask

    task automatic bypass_modes();
        int lock_cycles;
        test_case = "bypass";
        reset_pulse(4);
        write_register(ADDR_CTRL, 32'h3);
        check_bypass(200, "bypass after reset");
        wait_lock("lock in bypass", lock_cycles);
        check_bypass(100, "bypass in lock");
        write_register(ADDR_DIVIDE, 13);
        wait_cycles(3);
        check(!dut.ctrl.out_en, "recalibration: out_en high");
        check_bypass(1000, "bypass during recalibration");
        wait_lock("N = 13 in bypass", lock_cycles);
        write_register(ADDR_CTRL, 32'h1);
        wait_cycles(4);
        check_locked(13, "bypass cleared");
    endtask

    task automatic mid_calibration();
        logic [31:0] data;
        int          lock_cycles;
        test_case = "power-down in calibration";
        reset_pulse(4);
        write_register(ADDR_DIVIDE, 12);
        wait_state(STATE_SEARCH_COUNT, LOCK_TIMEOUT, "band search");
        write_register(ADDR_CTRL, 32'h0);
        wait_cycles(3);
        check(dut.ctrl.pd && !dut.ctrl.out_en && !dut.ctrl.cp_en && !dut.ctrl.pre_en
              && state_now() == STATE_OFF, "power-down not applied");
        check_gated(500, "power-down");
        write_register(ADDR_CTRL, 32'h1);
        wait_lock("after power-down", lock_cycles);
        check_locked(12, "after power-down");

        test_case = "reset in calibration";
        write_register(ADDR_DIVIDE, 13);
        wait_state(STATE_HIGH_COUNT, LOCK_TIMEOUT, "gain trim");
        #3 rst_n = 1'b0;
        #2 check(dut.ctrl.pd && !dut.ctrl.out_en && !dut.ctrl.cp_en && !lock && !cal_fail
                 && dut.ctrl.kv == 2'd2 && dut.ctrl.div_ext, "outputs in reset");
        wait_cycles(4);
        rst_n = 1'b1;
        wait_cycles(3);
        read_register(ADDR_DIVIDE, data);
        check(data == 32'd16, "DIVIDE not at its reset value");
        wait_lock("after reset", lock_cycles);
        check_locked(16, "after reset");
    endtask

    // No band reaches the target: cal_fail, gated output, bypass still works
    task automatic unreachable(output int flagged);
        logic [31:0] status;
        test_case = "unreachable target";
        reset_pulse(4);
        wait_state(STATE_FAILED, LOCK_TIMEOUT, "no band reaches N = 16");
        wait_cycles(2000);
        read_register(ADDR_STATUS, status);
        check(state_now() == STATE_FAILED, "cal_fail hold left");
        check(status[1] && cal_fail && !status[0] && !lock && !dut.ctrl.out_en,
              $sformatf("STATUS %h, cal_fail %b, lock %b", status, cal_fail, lock));
        check(int'(status[6:4]) == 7, $sformatf("band %0d, the fastest is 7", status[6:4]));
        check_gated(256, "cal_fail");
        flagged = int'(status[1] && cal_fail && !dut.ctrl.out_en);
        write_register(ADDR_CTRL, 32'h3);
        wait_cycles(4);
        check_bypass(200, "bypass with cal_fail");
        check(cal_fail, "bypass write left cal_fail");
        write_register(ADDR_CTRL, 32'h1);
        wait_cycles(4);
        check_gated(256, "bypass cleared with cal_fail");
    endtask

    initial begin
        int flagged;
        int lock_cycles;
        rst_n = 1'b0;
        wait_cycles(4);
        rst_n       = 1'b1;
        released_at = cycle;
        wait_cycles(3);
        if ($test$plusargs("case=unreachable")) begin
            unreachable(flagged);
            failures += monitor.failures;
            $display("logic_tb: %0d monitor failures, %0d cycles", monitor.failures, cycle);
            $display("unreachable_failures = %0d", failures);
            $display("unreachable_flagged = %0d", flagged);
        end else begin
            test_case = "reset to lock";
            wait_lock("N = 16 from reset", lock_cycles);
            $display("logic_tb: N = 16 locked %0d reference cycles after reset", cycle - released_at);
            check_locked(16, "N = 16 from reset");
            lock_at_each_divide();
            overrides();
            writes_in_lock();
            ramp_with_clamp();
            bypass_modes();
            mid_calibration();
            failures += monitor.failures;
            $display("logic_tb: %0d monitor failures, %0d cycles", monitor.failures, cycle);
            $display("loop_failures = %0d", failures);
        end
        $finish;
    end

endmodule
