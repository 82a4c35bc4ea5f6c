`timescale 1ns / 1fs
// Start-up sequencer

module pll_sequencer #(
    parameter int PRECHARGE_CYCLES = 256,
    parameter int SETTLE_CYCLES    = 32,
    parameter int COUNT_CYCLES     = 512,
    parameter int LOCK_WINDOW      = 64,
    parameter int TRIM_TARGET      = 819
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        restart,
    input  logic        band_override,
    input  logic [2:0]  band_value,
    input  logic        icp_override,
    input  logic [2:0]  icp_value,
    input  logic [11:0] fb_count,
    output logic        pd,
    output logic        pre_en,
    output logic [1:0]  pre_sel,
    output logic        cp_en,
    output logic        out_en,
    output logic        lock,
    output logic        cal_fail,
    output logic        calibrating,
    output logic [2:0]  band,
    output logic [2:0]  icp,
    output logic [3:0]  state_code,
    output logic [11:0] count_low,
    output logic [11:0] count_high
);

    localparam int LONGEST_A   = PRECHARGE_CYCLES > SETTLE_CYCLES ? PRECHARGE_CYCLES : SETTLE_CYCLES;
    localparam int LONGEST_B   = COUNT_CYCLES > LOCK_WINDOW ? COUNT_CYCLES : LOCK_WINDOW;
    localparam int LONGEST     = LONGEST_A > LONGEST_B ? LONGEST_A : LONGEST_B;
    localparam int TIMER_WIDTH = $clog2(LONGEST);

    localparam logic [11:0] TARGET     = 12'(COUNT_CYCLES);
    localparam logic [1:0]  SEL_MIDDLE = 2'b00;
    localparam logic [1:0]  SEL_LOW    = 2'b01;
    localparam logic [1:0]  SEL_HIGH   = 2'b10;

    typedef enum logic [3:0] {
        RESET         = 4'd0,
        OFF           = 4'd1,
        PRECHARGE     = 4'd2,
        SEARCH_SETTLE = 4'd3,
        SEARCH_COUNT  = 4'd4,
        LOW_SETTLE    = 4'd5,
        LOW_COUNT     = 4'd6,
        HIGH_SETTLE   = 4'd7,
        HIGH_COUNT    = 4'd8,
        HOLD          = 4'd9,
        CLOSE         = 4'd10,
        ACQUIRE       = 4'd11,
        LOCKED        = 4'd12,
        GATE          = 4'd13,
        FAILED        = 4'd14
    } state_t;

    state_t                 state;
    state_t                 next;
    logic [TIMER_WIDTH-1:0] timer;
    logic [TIMER_WIDTH-1:0] duration;
    logic                   expired;
    logic [11:0]            base;
    logic [11:0]            measured;
    logic [11:0]            previous;
    logic                   search_done;
    logic                   step_back;
    logic                   outside;
    logic [11:0]            span;
    logic [2:0]             trimmed;
    logic                   window_end;
    logic                   lock_reached;
    logic                   lock_lost;
    logic                   pd_next;
    logic                   pre_en_next;
    logic [1:0]             pre_sel_next;
    logic                   cp_en_next;
    logic                   locked_next;
    logic                   cal_fail_next;
    logic                   calibrating_next;

    assign state_code = state;
    assign expired    = timer == '0;
    assign measured   = fb_count - base;

    // Band search
    // Bands are tried from 0 upward and the scan stops at the first band that reaches the
    // target, so the fastest trial band is at most one band above the target.
    assign search_done = measured >= TARGET || band == 3'd7;
    assign step_back   = band != 3'd0 && measured >= TARGET
                         && {1'b0, previous} + {1'b0, measured} > {TARGET, 1'b0};

    // Target outside the chosen band's window
    assign outside = TARGET < count_low || TARGET > measured;

    // Gain trim
    // (4 + icp) * span is nearest TRIM_TARGET for the largest icp with (2 icp + 7) * span at
    // most 2 * TRIM_TARGET, so span is compared with seven constant thresholds instead of
    // multiplying.
    assign span = measured - count_low;

    always_comb begin
        trimmed = '0;
        for (int code = 1; code <= 7; code++)
            if (32'(span) <= (2 * TRIM_TARGET) / (2 * code + 7))
                trimmed = 3'(code);
    end

    // Lock windows
    assign window_end = expired && (state == ACQUIRE || state == LOCKED);

    pll_lock_detector #(
        .LOCK_WINDOW (LOCK_WINDOW)
    ) detector (
        .clk        (clk),
        .rst_n      (rst_n),
        .enable     (state == ACQUIRE || state == LOCKED),
        .window_end (window_end),
        .count      (measured),
        .reached    (lock_reached),
        .lost       (lock_lost)
    );

    // Next state
    always_comb begin
        next = state;
        case (state)
            RESET:         if (enable) next = PRECHARGE; else next = OFF;
            OFF:           if (enable) next = PRECHARGE;
            PRECHARGE:     if (expired && band_override) next = LOW_SETTLE;
                           else if (expired) next = SEARCH_SETTLE;
            SEARCH_SETTLE: if (expired) next = SEARCH_COUNT;
            SEARCH_COUNT:  if (expired && search_done) next = LOW_SETTLE;
                           else if (expired) next = SEARCH_SETTLE;
            LOW_SETTLE:    if (expired) next = LOW_COUNT;
            LOW_COUNT:     if (expired) next = HIGH_SETTLE;
            HIGH_SETTLE:   if (expired) next = HIGH_COUNT;
            HIGH_COUNT:    if (expired && outside) next = FAILED;
                           else if (expired) next = HOLD;
            HOLD:          if (expired) next = CLOSE;
            CLOSE:         if (expired) next = ACQUIRE;
            ACQUIRE:       if (lock_reached) next = LOCKED;
            LOCKED:        if (lock_lost) next = GATE;
            GATE:          if (enable) next = PRECHARGE; else next = OFF;
            FAILED:        next = FAILED;
            default:       next = RESET;
        endcase

        // Leave lock through GATE so that out_en falls a cycle before anything else moves
        if (state != RESET && state != OFF && state != GATE) begin
            if ((!enable || restart) && state == LOCKED)
                next = GATE;
            else if (!enable)
                next = OFF;
            else if (restart)
                next = PRECHARGE;
        end
    end

    // Length of the next timed step
    always_comb
        case (next)
            PRECHARGE, LOW_SETTLE, HIGH_SETTLE, HOLD:
                duration = TIMER_WIDTH'(PRECHARGE_CYCLES - 1);
            SEARCH_SETTLE:
                duration = TIMER_WIDTH'(SETTLE_CYCLES - 1);
            SEARCH_COUNT, LOW_COUNT, HIGH_COUNT:
                duration = TIMER_WIDTH'(COUNT_CYCLES - 1);
            ACQUIRE, LOCKED:
                duration = TIMER_WIDTH'(LOCK_WINDOW - 1);
            default:
                duration = '0;
        endcase

    // Analog controls of the next state
    always_comb begin
        pd_next          = 1'b0;
        pre_en_next      = 1'b0;
        pre_sel_next     = SEL_MIDDLE;
        cp_en_next       = 1'b0;
        locked_next      = 1'b0;
        cal_fail_next    = 1'b0;
        calibrating_next = 1'b0;
        case (next)
            RESET, OFF:
                pd_next = 1'b1;
            PRECHARGE, SEARCH_SETTLE, SEARCH_COUNT, HOLD: begin
                pre_en_next      = 1'b1;
                calibrating_next = 1'b1;
            end
            LOW_SETTLE, LOW_COUNT: begin
                pre_en_next      = 1'b1;
                pre_sel_next     = SEL_LOW;
                calibrating_next = 1'b1;
            end
            HIGH_SETTLE, HIGH_COUNT: begin
                pre_en_next      = 1'b1;
                pre_sel_next     = SEL_HIGH;
                calibrating_next = 1'b1;
            end
            CLOSE:
                calibrating_next = 1'b1;
            ACQUIRE, GATE:
                cp_en_next = 1'b1;
            LOCKED: begin
                cp_en_next  = 1'b1;
                locked_next = 1'b1;
            end
            FAILED: begin
                pre_en_next   = 1'b1;
                cal_fail_next = 1'b1;
            end
            default: ;
        endcase
    end

    // State, timer and measurements
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state      <= RESET;
            timer      <= '0;
            base       <= '0;
            previous   <= '0;
            band       <= '0;
            icp        <= '0;
            count_low  <= '0;
            count_high <= '0;
        end else begin
            state <= next;

            // Restart the timer and the count at every step and window
            if (next != state || expired) begin
                timer <= duration;
                base  <= fb_count;
            end else begin
                timer <= timer - 1'b1;
            end

            // Pick the first trial band, or the override
            if (state == PRECHARGE && next == SEARCH_SETTLE)
                band <= '0;
            if (state == PRECHARGE && next == LOW_SETTLE)
                band <= band_value;

            // Step up, or keep the band nearest the target
            if (state == SEARCH_COUNT && next == SEARCH_SETTLE) begin
                previous <= measured;
                band     <= band + 3'd1;
            end
            if (state == SEARCH_COUNT && next == LOW_SETTLE && step_back)
                band <= band - 3'd1;

            // Record the counts at 0.75 and 1.05 V
            if (state == LOW_COUNT && next == HIGH_SETTLE)
                count_low <= measured;
            if (state == HIGH_COUNT && (next == HOLD || next == FAILED))
                count_high <= measured;

            // Set the pump current
            if (state == HIGH_COUNT && next == HOLD)
                icp <= icp_override ? icp_value : trimmed;
        end

    // Register the controls
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            pd          <= 1'b1;
            pre_en      <= 1'b0;
            pre_sel     <= SEL_MIDDLE;
            cp_en       <= 1'b0;
            out_en      <= 1'b0;
            lock        <= 1'b0;
            cal_fail    <= 1'b0;
            calibrating <= 1'b0;
        end else begin
            pd          <= pd_next;
            pre_en      <= pre_en_next;
            pre_sel     <= pre_sel_next;
            cp_en       <= cp_en_next;
            out_en      <= locked_next;
            lock        <= locked_next;
            cal_fail    <= cal_fail_next;
            calibrating <= calibrating_next;
        end

endmodule
