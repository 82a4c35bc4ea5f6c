`timescale 1ns / 1fs
// Switched-capacitor loop filter
module filter_model (
  input  real          i_pump,
  input  logic         rst,
  input  logic         preset,
  input  real          v_tap,
  input  real          c_total,
  output real          vctrl,
  output real          vint,
  output logic [319:0] trajectory
);
  import pll_params::*;

  localparam int HOLD = 0;
  localparam int SHORTED = 1;
  localparam int PRECHARGE = 2;

  // Trajectory since the last event, linear in HOLD and SHORTED and exponential in PRECHARGE
  int mode;
  bit started;
  real t0;
  real vctrl0;
  real vint0;
  real slope_ctrl;
  real slope_int;
  real v_final;
  real tau;

  initial begin
    vctrl = 0.0;
    vint = 0.0;
    trajectory = '0;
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

  task automatic state_at(input real t, output real v_ctrl, output real v_int);
    if (mode == PRECHARGE) begin
      v_ctrl = v_final + (vctrl0 - v_final) * $exp(-(t - t0) / tau);
      v_int = v_ctrl;
    end else begin
      v_ctrl = vctrl0 + slope_ctrl * (t - t0);
      v_int = vint0 + slope_int * (t - t0);
    end
    v_ctrl = clamp(v_ctrl);
    v_int = clamp(v_int);
  endtask

  always @(i_pump or rst or preset or v_tap or c_total or loaded) begin
    real now, v_ctrl, v_int, merged, determinant, i_ctrl;
    if (loaded) begin
      now = now_s();
      if (!started) begin
        v_ctrl = clamp(vctrl_start);
        v_int = clamp(vint_start);
        started = 1'b1;
      end else state_at(now, v_ctrl, v_int);

      // Shorting C_prop leaves the charge of C_par and C_int on one node
      if (preset || rst) begin
        merged = (c_par_hold * v_ctrl + c_total * v_int) / (c_par_hold + c_total);
        v_ctrl = merged;
        v_int = merged;
      end

      // New trajectory from this instant
      t0 = now;
      vctrl0 = v_ctrl;
      vint0 = v_int;
      i_ctrl = i_pump + leak_vctrl;
      if (preset) begin
        mode = PRECHARGE;
        tau = r_vset * (c_par_hold + c_total);
        v_final = v_tap + (i_ctrl + leak_vint) * r_vset;
        slope_ctrl = 0.0;
        slope_int = 0.0;
      end else if (rst) begin
        mode = SHORTED;
        slope_ctrl = (i_ctrl + leak_vint) / (c_par_hold + c_total);
        slope_int = slope_ctrl;
      end else begin
        mode = HOLD;
        determinant = c_par_hold * c_total + c_par_hold * c_prop + c_prop * c_total;
        slope_ctrl = (i_ctrl * (c_total + c_prop) + c_prop * leak_vint) / determinant;
        slope_int = (leak_vint * (c_par_hold + c_prop) + c_prop * i_ctrl) / determinant;
      end

      vctrl = v_ctrl;
      vint = v_int;
      trajectory = {$realtobits(t0), $realtobits(vctrl0),
                    $realtobits(mode == PRECHARGE ? 0.0 : slope_ctrl),
                    $realtobits(mode == PRECHARGE ? v_final : 0.0),
                    $realtobits(mode == PRECHARGE ? tau : 0.0)};
    end
  end
endmodule
