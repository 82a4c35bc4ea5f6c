`timescale 1ns / 1fs
// Feedback divider on the oscillator phase
module divider_model (
  input  real        phase,
  input  logic [3:0] p,
  input  logic       div_ext,
  output logic       fb_clk,
  output real        fb_target
);
  import pll_params::*;

  bit started;
  real next_rise;
  real next_fall;

  initial begin
    fb_clk = 1'b0;
    fb_target = 0.0;
  end

  function automatic int ratio();
    return div_ext ? 16 + int'(p) : 8 + int'(p[2:0]);
  endfunction

  // fb_clk rises every N oscillator cycles and falls div_low_cycles before the next rise
  always @(phase or loaded) begin
    int divide;
    if (loaded) begin
      if (!started) begin
        next_rise = phase + ratio();
        started = 1'b1;
      end
      if (fb_clk && phase >= next_fall) fb_clk = 1'b0;
      if (phase >= next_rise) begin
        divide = ratio();
        fb_clk = 1'b1;
        next_fall = next_rise + (divide > div_low_cycles ? divide - div_low_cycles : 1);
        next_rise = next_rise + divide;
      end
      fb_target = fb_clk ? next_fall : next_rise;
    end
  end
endmodule
