`timescale 1ns / 1fs
// Voltage-controlled oscillator: vccs, ring and band
module vco_model (
  input  logic [319:0] trajectory,
  input  logic [2:0]   band,
  input  logic [1:0]   kv,
  input  logic         pd,
  input  real          temp_c,
  input  real          fb_target,
  input  logic         edges_on,
  output real          phase,
  output logic         clk_vco,
  output real          frequency
);
  import pll_params::*;

  localparam real F_FLOOR = 1.0e6;
  localparam real TOLERANCE = 1.0e-6;
  localparam real NEWTON_TOLERANCE = 1.0e-10;
  localparam real NEWTON_STEP = 1.0e-18;

  // Trajectory of vctrl from the filter
  real t0;
  real v0;
  real slope;
  real v_final;
  real tau;

  // Tuning curve at the present band, kv and temperature
  real knot_v [0:MAX_POINTS-1];
  real knot_f [0:MAX_POINTS-1];
  real knot_d [0:MAX_POINTS-1];
  int knots;
  logic [2:0] curve_band;
  logic [1:0] curve_kv;
  real curve_temp;
  real curve_scale;
  bit curve_valid;

  // Phase in oscillator cycles, integrated up to t_last
  bit running;
  real t_last;
  real cycles;
  int unsigned schedule;
  real armed_target;
  real armed_edge;
  real armed_time;
  bit pending;

  initial begin
    phase = 0.0;
    clk_vco = 1'b0;
    frequency = 0.0;
  end

  // Simulation time in seconds. Verilator 5.046 drops the fraction of $realtime inside a
  // product, so it is read into a variable first.
  function automatic real now_s();
    real ns;
    ns = $realtime;
    return ns * 1.0e-9;
  endfunction

  function automatic real clamp(real v);
    return v < vctrl_min ? vctrl_min : (v > vctrl_max ? vctrl_max : v);
  endfunction

  function automatic real v_at(real t);
    if (tau > 0.0) return clamp(v_final + (v0 - v_final) * $exp(-(t - t0) / tau));
    return clamp(v0 + slope * (t - t0));
  endfunction

  // Cubic Hermite between the knots, straight lines beyond the end knots
  function automatic real f_of_v(real v);
    real h, s, f;
    int segment;
    if (v <= knot_v[0])
      f = knot_f[0] + (v - knot_v[0]) * (knot_f[1] - knot_f[0]) / (knot_v[1] - knot_v[0]);
    else if (v >= knot_v[knots - 1])
      f = knot_f[knots - 1] + (v - knot_v[knots - 1]) * (knot_f[knots - 1] - knot_f[knots - 2])
          / (knot_v[knots - 1] - knot_v[knots - 2]);
    else begin
      segment = 0;
      for (int knot = 1; knot < knots - 1; knot++)
        if (v >= knot_v[knot]) segment = knot;
      h = knot_v[segment + 1] - knot_v[segment];
      s = (v - knot_v[segment]) / h;
      f = (2.0 * s * s * s - 3.0 * s * s + 1.0) * knot_f[segment]
          + (s * s * s - 2.0 * s * s + s) * h * knot_d[segment]
          + (-2.0 * s * s * s + 3.0 * s * s) * knot_f[segment + 1]
          + (s * s * s - s * s) * h * knot_d[segment + 1];
    end
    return f < F_FLOOR ? F_FLOOR : f;
  endfunction

  function automatic real f_at(real t);
    return running ? f_of_v(v_at(t)) : 0.0;
  endfunction

  // Simpson's rule is exact here: f is cubic in vctrl and vctrl is linear in time
  function automatic real simpson(real ta, real tb);
    return (tb - ta) / 6.0 * (f_at(ta) + 4.0 * f_at(0.5 * (ta + tb)) + f_at(tb));
  endfunction

  // Cycles of the oscillator from ta to tb along the present trajectory
  function automatic real integral(real ta, real tb);
    real total, start, va, vb, crossing, swap;
    real crossings [0:MAX_POINTS+1];
    int count, pieces;
    if (!running || tb <= ta) return 0.0;

    // Exponential approach to the precharge tap, in pieces short against tau
    if (tau > 0.0) begin
      if (ta - t0 > 40.0 * tau) return f_of_v(clamp(v_final)) * (tb - ta);
      pieces = int'($ceil((tb - ta) / (0.25 * tau)));
      if (pieces < 1) pieces = 1;
      if (pieces > 400) pieces = 400;
      total = 0.0;
      for (int piece = 0; piece < pieces; piece++)
        total += simpson(ta + (tb - ta) * piece / pieces, ta + (tb - ta) * (piece + 1) / pieces);
      return total;
    end
    if (slope == 0.0) return f_of_v(clamp(v0)) * (tb - ta);

    // Split at the knots and clamp limits crossed, in time order
    va = v0 + slope * (ta - t0);
    vb = v0 + slope * (tb - t0);
    count = 0;
    for (int knot = 0; knot < knots + 2; knot++) begin
      real level;
      level = knot < knots ? knot_v[knot] : (knot == knots ? vctrl_min : vctrl_max);
      if ((level - va) * (level - vb) < 0.0) begin
        crossings[count] = t0 + (level - v0) / slope;
        count++;
      end
    end
    for (int first = 1; first < count; first++)
      for (int second = first; second > 0; second--)
        if (crossings[second] < crossings[second - 1]) begin
          swap = crossings[second];
          crossings[second] = crossings[second - 1];
          crossings[second - 1] = swap;
        end
    total = 0.0;
    start = ta;
    for (int index = 0; index < count; index++) begin
      crossing = crossings[index];
      total += simpson(start, crossing);
      start = crossing;
    end
    return total + simpson(start, tb);
  endfunction

  // Time at which the phase has advanced by the given cycles from ta. Newton also stops on
  // a step under an attosecond, because after a few milliseconds the double of absolute time
  // cannot resolve 1e-10 cycles and the iteration would otherwise run to its limit.
  function automatic real time_after(real ta, real advance);
    real t, residue, rate, next;
    bit done;
    rate = f_at(ta);
    t = ta + advance / rate;
    done = 1'b0;
    for (int iteration = 0; iteration < 40 && !done; iteration++) begin
      residue = integral(ta, t) - advance;
      if (residue < NEWTON_TOLERANCE && residue > -NEWTON_TOLERANCE) done = 1'b1;
      else begin
        rate = f_at(t);
        next = t - residue / rate;
        next = next > ta ? next : 0.5 * (ta + t);
        if (next - t < NEWTON_STEP && t - next < NEWTON_STEP) done = 1'b1;
        t = next;
      end
    end
    return t;
  endfunction

  // Frequencies at the knots: temperature interpolation, kv ratio, scale, then the slopes
  // that keep the cubic monotonic between knots
  task automatic rebuild();
    real weight, delta [0:MAX_POINTS-1], h [0:MAX_POINTS-1], w1, w2;
    int low;
    knots = vco_points;
    low = 0;
    weight = 0.0;
    if (vco_temps > 1) begin
      for (int temp = 0; temp < vco_temps - 1; temp++)
        if (temp_c >= vco_temp[temp]) low = temp;
      if (low > vco_temps - 2) low = vco_temps - 2;
      weight = (temp_c - vco_temp[low]) / (vco_temp[low + 1] - vco_temp[low]);
      if (weight < 0.0) weight = 0.0;
      if (weight > 1.0) weight = 1.0;
    end
    for (int point = 0; point < knots; point++) begin
      knot_v[point] = vco_vctrl[point];
      knot_f[point] = vco_freq[low][band][point];
      if (vco_temps > 1)
        knot_f[point] += weight * (vco_freq[low + 1][band][point] - vco_freq[low][band][point]);
      knot_f[point] *= kv_ratio[kv][point] * vco_scale;
    end
    for (int point = 0; point < knots - 1; point++) begin
      h[point] = knot_v[point + 1] - knot_v[point];
      delta[point] = (knot_f[point + 1] - knot_f[point]) / h[point];
    end
    knot_d[0] = delta[0];
    knot_d[knots - 1] = delta[knots - 2];
    for (int point = 1; point < knots - 1; point++) begin
      if (delta[point - 1] * delta[point] <= 0.0) knot_d[point] = 0.0;
      else begin
        w1 = 2.0 * h[point] + h[point - 1];
        w2 = h[point] + 2.0 * h[point - 1];
        knot_d[point] = (w1 + w2) / (w1 / delta[point - 1] + w2 / delta[point]);
      end
    end
    curve_band = band;
    curve_kv = kv;
    curve_temp = temp_c;
    curve_scale = vco_scale;
    curve_valid = 1'b1;
  endtask

  task automatic advance(input real t);
    cycles += integral(t_last, t);
    t_last = t;
  endtask

  // Wake at the earlier of the divider's target and the next half cycle, when edges are on.
  // A target at or behind the phase is stale, and the divider posts a new one on the next
  // phase. A wake already pending for the same target within a tenth of a femtosecond is
  // kept, because forking a timer costs more than the rest of an event.
  task automatic arm();
    real target, t_hit, now;
    bit armed;
    if (!running) begin
      schedule++;
      pending = 1'b0;
      return;
    end
    now = now_s();
    armed_edge = ($floor(2.0 * cycles) + 1.0) / 2.0;
    armed = fb_target > cycles;
    target = fb_target;
    if (edges_on && (!armed || armed_edge < target)) begin
      target = armed_edge;
      armed = 1'b1;
    end
    if (!armed) begin
      schedule++;
      pending = 1'b0;
      return;
    end
    t_hit = time_after(t_last, target - cycles);
    if (pending && target == armed_target && t_hit - armed_time < 1.0e-16 && armed_time - t_hit < 1.0e-16)
      return;
    schedule++;
    pending = 1'b1;
    armed_target = target;
    armed_time = t_hit;
    fork
      wake(schedule, (t_hit - now) * 1.0e9);
    join_none
  endtask

  task automatic wake(input int unsigned id, input real delay);
    if (delay > 0.0) #(delay);
    if (id == schedule) begin
      pending = 1'b0;
      hit();
    end
  endtask

  // Snap the phase onto the target, which the time rounding may miss by a femtosecond
  task automatic hit();
    advance(now_s());
    if (cycles > armed_target - TOLERANCE && cycles < armed_target + TOLERANCE) cycles = armed_target;
    if (edges_on && cycles == armed_edge) clk_vco = $floor(cycles) == cycles;
    phase = cycles;
    frequency = f_at(t_last);

    // The divider answers a reached target with a new one, which arms the next wake
    if (cycles < fb_target) arm();
  endtask

  always @(trajectory or band or kv or pd or temp_c or fb_target or edges_on or loaded) begin
    if (loaded) begin
      advance(now_s());
      t0 = $bitstoreal(trajectory[319:256]);
      v0 = $bitstoreal(trajectory[255:192]);
      slope = $bitstoreal(trajectory[191:128]);
      v_final = $bitstoreal(trajectory[127:64]);
      tau = $bitstoreal(trajectory[63:0]);
      running = !pd;
      // Case inequality, so that codes leaving X in Icarus still rebuild the curve
      if (!curve_valid || band !== curve_band || kv !== curve_kv || temp_c != curve_temp
          || vco_scale != curve_scale) rebuild();
      if (pd || !edges_on) clk_vco = 1'b0;
      phase = cycles;
      frequency = f_at(t_last);
      arm();
    end
  end
endmodule
