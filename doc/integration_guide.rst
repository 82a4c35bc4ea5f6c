Integration guide
=================

pll brings itself from reset to lock. Once power and ref_clk are present and rst_n is released,
the controller precharges the loop filter, searches the oscillator band, trims the pump current
to the oscillator gain, closes the loop and raises out_en when it has seen lock. You only need
to supply a clean 50 MHz ref_clk, hold rst_n low until the supply is up, and, if you want
another ratio than the reset value N = 16, write DIVIDE. The registers and ports are listed in
the datasheet (doc/datasheet.rst).

Power-up and reset
------------------

Bring vdda up to 1.71 to 1.89 V with ref_clk running and rst_n low. rst_n is asserted
asynchronously and released through a two-stage synchroniser on ref_clk, so you can release it
at any time. While rst_n is low the controller holds pd high, which stops the oscillator and
the pump, keeps out_en and bypass low, and clears every register to its reset value.

The bias cell's switched-capacitor reference is clocked by the phases that nocg makes from
ref_clk, so the pump current is only defined while ref_clk runs. The pump's bias line needs
about 2.4 µs at tt and 2.8 µs at ss_hot to settle after power-up. This is inside the 256-cycle
precharge (5.1 µs), so no extra wait is needed after rst_n rises.

The first APB access can start two ref_clk cycles after rst_n rises.

Start-up sequence
-----------------

CTRL.enable is set at reset, so the sequence starts by itself. Times are in reference cycles
(20 ns). STATUS[19:16] holds the state.

.. list-table::
   :header-rows: 1
   :widths: 12 16 22 50

   * - State
     - Name
     - Length
     - Action
   * - 0, 1
     - reset, off
     - until enabled
     - pd high, output gated
   * - 2
     - precharge
     - 256
     - vset drives vctrl and vint to the middle tap (half of vdda, 0.90 V at 1.8 V)
   * - 3, 4
     - band settle, band count
     - 32 + 512 a band
     - bands are tried from 0 upward at the middle tap, and fb_clk edges are counted against 512
   * - 5, 6
     - low settle, low count
     - 256 + 512
     - the chosen band at the low tap, vctrl = 7/18 of vdda (0.70 V at 1.8 V)
   * - 7, 8
     - high settle, high count
     - 256 + 512
     - the chosen band at the high tap, vctrl = 11/18 of vdda (1.10 V at 1.8 V)
   * - 9
     - hold
     - 256
     - back to the middle tap, and icp is trimmed from the two counts
   * - 10
     - close
     - 1
     - vset is released
   * - 11
     - acquire
     - 64-cycle windows
     - the pump is enabled, and four windows in a row with exactly 64 fb_clk edges give lock
   * - 12
     - locked
     - 64-cycle windows
     - out_en is set, and any window with another count is loss of lock
   * - 13
     - gate
     - 1
     - out_en is dropped before anything else moves, then the sequence restarts from precharge
   * - 14
     - cal_fail
     - until a restart
     - the target lies outside the chosen band's window between the low and high taps, and the output stays gated

The search stops at the first band whose count at the middle tap reaches the target, and steps back one
band when the band below is nearer. The trim picks the largest icp with
(2·icp + 7)·(count_high − count_low) ≤ 2·819, which holds I_CP·K_VCO/N near its design value.
With the model's typical parameters, reset to lock takes about
2305 + 544·(bands tried) + 64·(lock windows) reference cycles, which is 4005 cycles (80 µs) at
N = 12 and 5573 cycles (111 µs) at N = 16 (logic bench, model defaults). Allow 150 µs in your
start-up budget.

Lock and cal_fail
-----------------

lock rises with out_en, after four consecutive 64-cycle windows in which fb_clk gave exactly 64
edges. The lock output and STATUS[0] are on ref_clk. Any later window with a different count is
a loss of lock: out_en falls first (state 13), and the controller recalibrates from precharge
without any register write. You will therefore see lock fall and rise again once, about 100 µs
apart, if the loop is disturbed. A temperature ramp of -40 to 125 °C in 20 ms does not cause one
at tt, ss_hot or ff_cold (model bench).

cal_fail (STATUS[1] and the cal_fail output) means that no band can reach N·50 MHz inside its
calibration window. The output then stays gated until you write a register that restarts the
sequence, for example DIVIDE with another N. COUNTS holds the two counts of the last trim, which
tell you the oscillator gain that calibration saw.

Bypass and power-down
---------------------

CTRL.bypass selects ref_clk on clk_out, whatever the controller's state, including reset,
calibration and cal_fail. The output gate and the bypass select in obuf are latched while their
own clock is low, so switching between the oscillator and ref_clk never puts a pulse under
0.5 ns on clk_out (gate bench). The select follows bypass within four reference cycles, also
with the oscillator stopped after a reset or in power-down, because the oscillator side is
closed on ref_clk once it is no longer requested. Both sides change only on ref_clk edges, so
keep ref_clk running while you change bypass.

Clearing CTRL.enable powers the core down: out_en falls first, then pd rises and the oscillator,
its current source and the pump stop. Setting enable again restarts the whole sequence from
precharge.

Register writes that restart calibration
----------------------------------------

Any accepted write to DIVIDE, BAND, PUMP or ANALOG restarts the sequence from precharge, with
the output gated first. New kv and cint_sel codes and the divide ratio reach the core only while
out_en is low, so clk_out never shows the oscillator at an intermediate setting. A write of N
outside 12 to 16, or to a read-only or unmapped address, is refused with pslverr and changes
nothing. BAND.override skips the search and PUMP.override skips the trim, which is meant for
characterisation.

Clock domains
-------------

The controller and the APB interface run on ref_clk (pclk is ref_clk). fb_clk, the divided
oscillator clock, is counted in its own domain, and the count crosses to ref_clk in Gray code,
sampled on the falling edge of ref_clk. In lock this is about 8 ns away from the fb_clk edges.
During calibration fb_clk runs at up to 1250 MHz / 12 = 104 MHz. The constraint file
flow/constraint.sdc treats the two clocks as asynchronous apart from the bounded Gray-code
path.

clk_out is a clock for your design. It drives one sky130_fd_sc_hd__clkbuf_16 input and 50 fF of
wire. Its phase against ref_clk is fixed in lock but not specified, so treat clk_out and ref_clk
as asynchronous, or measure the phase in your own timing run.

Running the real-number model
-----------------------------

model/pll.sv is a drop-in behavioural view of the whole IP: the controller's RTL and a
real-number model of each analog block, with the IP's APB, clock and status ports and a real
input temp_c for the die temperature. The analog parameters are read at time zero from the file
given by the plusarg +pll_params=FILE, on top of typical defaults. A parameter file has one
name and value per line, as tools/characterise.py writes it. The model bench writes one for
each corner in its run folder (build/signoff/pll/spec/model/CORNER/params.txt).

Compile the model files in this order, then the controller and your testbench. The benches of
this project run the model in Verilator, and Icarus Verilog compiles it as well:

.. code-block:: sh

   MODEL="pll_params nocg_model pfd_model pump_model cint_model vset_model filter_model \
          vco_model divider_model obuf_model pll_model pll"
   FILES="$(for name in $MODEL; do printf 'model/%s.sv ' $name; done) rtl/*.sv"
   verilator --binary --timing -Wno-fatal --top-module your_tb $FILES your_tb.sv
   iverilog -g2012 -s your_tb -o your_tb.vvp $FILES your_tb.sv

and run with +pll_params=FILE for a corner, or without it for the typical defaults. The model
uses `timescale 1ns / 1fs and real-valued nets, so your simulator must support SystemVerilog
real ports. Its clk_out has the edges of the modelled oscillator, and lock and cal_fail behave
as on silicon, so you can simulate start-up, register writes and loss of lock in your own
testbench. The model does not carry noise or jitter.
