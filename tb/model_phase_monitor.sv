`timescale 1ns / 1fs
// Phase error of fb_clk against ref_pfd, one a reference cycle
module model_phase_monitor #(
  parameter real PERIOD = 20.0e-9
) (
  input  logic ref_pfd,
  input  logic fb_clk,
  output real  error,
  output int   count,
  output int   unpaired
);
  real ref_time = 0.0;
  real fb_time = 0.0;
  bit ref_waiting = 1'b0;
  bit fb_waiting = 1'b0;

  initial begin
    error = 0.0;
    count = 0;
    unpaired = 0;
  end

  function automatic real now_s();
    real ns;
    ns = $realtime;
    return ns * 1.0e-9;
  endfunction

  // Pair each reference edge with a feedback edge within half a period, either side
  always @(posedge ref_pfd) begin
    real now;
    now = now_s();
    if (ref_waiting) unpaired++;
    ref_waiting = 1'b0;
    if (fb_waiting && now - fb_time < 0.5 * PERIOD) begin
      error = fb_time - now;
      count++;
      fb_waiting = 1'b0;
    end else begin
      if (fb_waiting) unpaired++;
      fb_waiting = 1'b0;
      ref_waiting = 1'b1;
      ref_time = now;
    end
  end

  always @(posedge fb_clk) begin
    real now;
    now = now_s();
    if (ref_waiting && now - ref_time <= 0.5 * PERIOD) begin
      error = now - ref_time;
      count++;
      ref_waiting = 1'b0;
    end else begin
      if (fb_waiting) unpaired++;
      if (ref_waiting) unpaired++;
      ref_waiting = 1'b0;
      fb_waiting = 1'b1;
      fb_time = now;
    end
  end
endmodule
