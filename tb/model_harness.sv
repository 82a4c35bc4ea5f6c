`timescale 1ns / 1fs
// Controller and model: calibration and temperature ramps
module model_harness;
  import pll_params::*;

  localparam real PERIOD = 20.0;
  localparam real HALF = 10.0;
  localparam real LOSS_ERROR = 150.0e-12;
  localparam real LOCK_TIMEOUT = 2.0e6;
  localparam real TEMP_STEP = 1000.0;

  string mode, trace_path;
  int divide, trace_file;
  real temp_c = 27.0;

  function automatic real now_s();
    real ns;
    ns = $realtime;
    return ns * 1.0e-9;
  endfunction

  // IP with the controller
  logic ip_ref = 1'b0;
  logic rst_n = 1'b0;
  logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0] paddr = 8'h00;
  logic [31:0] pwdata = 32'h0, prdata;
  logic pready, pslverr, clk_out, lock, cal_fail;
  bit ip_running = 1'b0;

  pll ip (
    .ref_clk(ip_ref), .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .pslverr, .clk_out, .lock, .cal_fail, .temp_c
  );

  // Phase error of the IP's loop
  real ip_error;
  int ip_count, ip_unpaired;
  model_phase_monitor #(.PERIOD(PERIOD * 1.0e-9)) monitor (
    .ref_pfd(ip.core.ref_pfd), .fb_clk(ip.fb_clk), .error(ip_error), .count(ip_count),
    .unpaired(ip_unpaired)
  );

  // Reference clock, 50 MHz
  initial begin
    wait (ip_running);
    forever begin
      #(HALF) ip_ref = 1'b1;
      #(HALF) ip_ref = 1'b0;
    end
  end

  // APB3 transfers, driven on the falling edge of the reference
  task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
    @(negedge ip_ref);
    psel = 1'b1;
    penable = 1'b0;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(negedge ip_ref);
    penable = 1'b1;
    @(negedge ip_ref);
    if (pslverr) $fatal(1, "model_harness: write of %h to %h refused", data, address);
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
    @(negedge ip_ref);
    psel = 1'b1;
    penable = 1'b0;
    pwrite = 1'b0;
    paddr = address;
    @(negedge ip_ref);
    penable = 1'b1;
    #(HALF - 0.5);
    data = prdata;
    @(negedge ip_ref);
    psel = 1'b0;
    penable = 1'b0;
  endtask

  function automatic int plus_int(string name, int fallback);
    int value;
    if (!$value$plusargs({name, "=%d"}, value)) value = fallback;
    return value;
  endfunction

  function automatic real plus_real(string name, real fallback);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) value = fallback;
    return value;
  endfunction

  task automatic figure(input string name, input real value);
    $display("%s = %.10g", name, value);
  endtask

  // Reset, set N and wait for lock or cal_fail; returns the highest oscillator frequency
  // seen while the ladder holds vctrl (band search and gain trim)
  task automatic start_ip(output bit locked, output real lock_time, output real f_max);
    real started;
    ip_running = 1'b1;
    rst_n = 1'b0;
    repeat (4) @(posedge ip_ref);
    rst_n = 1'b1;

    // The controller releases its reset two reference cycles later
    repeat (4) @(posedge ip_ref);
    apb_write(8'h04, divide);
    started = now_s();
    f_max = 0.0;
    while (!lock && !cal_fail && (now_s() - started) * 1.0e9 < LOCK_TIMEOUT) begin
      @(posedge ip_ref);
      if (ip.pre_en && ip.core.frequency > f_max) f_max = ip.core.frequency;
    end
    locked = lock;
    lock_time = now_s() - started;
  endtask

  // A kv code whose gain ratio the parameters lack fails the run, because the model has run it
  // on the design ratio
  task automatic check_kv();
    if (((kv_codes >> ip.kv) & 1) == 0)
      $fatal(1, "model_harness: kv = %0d is selected, but its gain ratio was not measured", ip.kv);
  endtask

  task automatic report_ip(input bit locked, input real lock_time, input real f_max);
    logic [31:0] status, counts;
    check_kv();
    apb_read(8'h14, status);
    apb_read(8'h18, counts);
    figure("locked", locked);
    figure("cal_fail", cal_fail);
    figure("band", ip.band);
    figure("icp", ip.icp);
    figure("status_band", status[6:4]);
    figure("status_icp", status[10:8]);
    figure("count_low", counts[11:0]);
    figure("count_high", counts[27:16]);
    figure("lock_time_s", lock_time);
    figure("cal_fmax_hz", f_max);
    figure("vctrl", ip.vctrl);
    figure("vint", ip.vint);
  endtask

  task automatic run_calibrate();
    bit locked;
    real lock_time, f_max;
    start_ip(locked, lock_time, f_max);
    report_ip(locked, lock_time, f_max);
  endtask

  // Temperature from temp_start to temp_end and back over ramp_s after the first lock
  task automatic run_ramp();
    bit locked, was_locked, bad, was_bad;
    real lock_time, f_max, temp_start, temp_end, ramp, started, fraction, margin, least;
    real worst_error, v_low, v_high;
    int band_changes, lock_losses, phase_losses, cal_fails, every, cycle, seen, lost;
    logic [2:0] locked_band;
    temp_start = plus_real("temp_start", -40.0);
    temp_end = plus_real("temp_end", 125.0);
    ramp = plus_real("ramp_s", 20.0e-3);
    every = plus_int("trace_every", 1000);
    temp_c = temp_start;
    start_ip(locked, lock_time, f_max);
    report_ip(locked, lock_time, f_max);
    if (!locked) return;

    locked_band = ip.band;
    band_changes = 0;
    lock_losses = 0;
    phase_losses = 0;
    cal_fails = 0;
    was_locked = 1'b1;
    was_bad = 1'b0;
    least = 1.0e9;
    worst_error = 0.0;
    v_low = ip.vctrl;
    v_high = ip.vctrl;
    seen = ip_count;
    lost = ip_unpaired;
    cycle = 0;
    started = now_s();
    fraction = 0.0;
    while (fraction < 1.0) begin
      @(posedge ip_ref);
      cycle++;
      fraction = (now_s() - started) / ramp;

      // Temperature, a step every TEMP_STEP ns
      if (cycle % int'(TEMP_STEP / PERIOD) == 0)
        temp_c = temp_start + (temp_end - temp_start) * (1.0 - (fraction > 0.5 ? 2.0 * fraction - 1.0
                                                               : 1.0 - 2.0 * fraction));

      // Lock status and band
      if (was_locked && !lock) lock_losses++;
      if (lock && ip.band != locked_band) begin
        band_changes++;
        locked_band = ip.band;
      end
      if (cal_fail && was_locked) cal_fails++;
      was_locked = lock;

      // Phase error, one loss for each run of cycles beyond the limit
      if (ip_count != seen || ip_unpaired != lost) begin
        bad = ip_unpaired != lost || ip_error > LOSS_ERROR || ip_error < -LOSS_ERROR;
        if (ip_count != seen && (ip_error > worst_error || -ip_error > worst_error))
          worst_error = ip_error > 0.0 ? ip_error : -ip_error;
        if (bad && !was_bad) phase_losses++;
        was_bad = bad;
        seen = ip_count;
        lost = ip_unpaired;
      end

      // Control voltage against the linear range
      margin = ip.vctrl - 0.6 < 1.2 - ip.vctrl ? ip.vctrl - 0.6 : 1.2 - ip.vctrl;
      if (margin < least) least = margin;
      if (ip.vctrl < v_low) v_low = ip.vctrl;
      if (ip.vctrl > v_high) v_high = ip.vctrl;

      if (trace_file != 0 && cycle % every == 0)
        $fdisplay(trace_file, "%.9e %.4f %.6f %0d %0d %.4e", now_s(), temp_c, ip.vctrl, ip.band,
                  lock, ip_error);
    end
    check_kv();
    figure("band_changes", band_changes);
    figure("lock_losses", lock_losses);
    figure("phase_losses", phase_losses);
    figure("cal_fails", cal_fails);
    figure("worst_error_s", worst_error);
    figure("vctrl_low", v_low);
    figure("vctrl_high", v_high);
    figure("vctrl_margin_v", least);
    figure("temp_end_c", temp_c);
  endtask

  initial begin
    wait (loaded);
    temp_c = plus_real("temp_c", temp_corner);
    divide = plus_int("divide", 16);
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_harness: give +mode=calibrate or ramp");
    trace_file = 0;
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0) $fatal(1, "model_harness: cannot write %s", trace_path);
    end
    if (mode == "calibrate") run_calibrate();
    else if (mode == "ramp") run_ramp();
    else $fatal(1, "model_harness: unknown mode %s", mode);
    if (trace_file != 0) $fclose(trace_file);
    $display("done = 1");
    $finish;
  end
endmodule
