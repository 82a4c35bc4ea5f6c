pll datasheet
=============

pll is an integer-N clock generator for SKY130. It multiplies a 50 MHz crystal clock by
N = 12 to 16 to give 600 to 800 MHz on clk_out, from a 1.71 to 1.89 V supply and from -40 to
125 °C. The loop is a type-II charge-pump PLL with a three-stage current-starved ring
oscillator, eight frequency bands and a four-cell 2/3 divider. Its proportional path is a
switched capacitor: C_prop lies between vctrl and vint and is shorted once a reference period,
so R_eq = 1/(C_prop·f_ref). The pump's unit current comes from a switched-capacitor reference
(I_u = V_ref·C_ref·f_ref), so the product I_CP·R_eq that sets the loop's damping is a ratio of
capacitors and of resistor taps, not a resistor's absolute value.

A controller on ref_clk, with an APB3 register block, brings the loop from reset to lock by
itself. It precharges the filter, picks the band by counting fb_clk, trims the pump current to
the measured oscillator gain, closes the loop, and raises out_en once it has seen lock. It
recalibrates after a loss of lock or a register write, and flags cal_fail when no band can
reach the target. The integration guide (doc/integration_guide.rst) covers start-up, modes and
the real-number model.

Block diagram
-------------

::

                 vdda  vssa
                  │     │
      ┌───────────┴─────┴──────────────────────────────────────────────┐
      │  pll                                                           │
      │   ┌──────┐  ref_pfd  ┌─────┐ up/dn ┌──────┐ vctrl ┌──────┐     │
   ref_clk ─►│ nocg ├─────────►│ pfd ├──────►│ pump ├──┬───►│ vccs │     │
      │   └──┬───┘ rst, φ1/φ2└──▲──┘       └──────┘  │    └──┬───┘     │
      │      ▼                  │          C_prop, cint, vset │ vbp/vbn │
      │   ┌──────┐              │                     ┌──────▼─┐ ┌────┐│
      │   │ bias │              │ fb_clk              │  ring  ├─►obuf├──► clk_out
      │   └──────┘         ┌────┴────┐   clk_vco      └────────┘ └─┬──┘│
      │                    │ divider ◄────────────────────────────┘   │
      │                    └────┬────┘                                │
      │   ┌─────────────────────▼──────────────────────────────┐      │
   rst_n ──►│ pll_ctrl: APB registers, sequencer, counter, lock ├────────► lock, cal_fail
   APB ◄───►│                                                    │      │
      │   └────────────────────────────────────────────────────┘      │
      └────────────────────────────────────────────────────────────────┘

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Port
     - Direction
     - Description
   * - vdda, vssa
     - supply
     - 1.8 V ± 5% analog and logic supply, and ground
   * - ref_clk
     - input
     - 50 MHz reference, also the controller's and APB clock (pclk)
   * - rst_n
     - input
     - asynchronous reset, active low, released through a synchroniser on ref_clk
   * - psel, penable, pwrite
     - input
     - APB3 control
   * - paddr[7:0], pwdata[31:0]
     - input
     - APB3 byte address and write data
   * - prdata[31:0], pready, pslverr
     - output
     - APB3 read data, ready (always high) and error
   * - clk_out
     - output
     - N·f_ref in lock, ref_clk in bypass, low while gated. Drives one
       sky130_fd_sc_hd__clkbuf_16 input and 50 fF
   * - lock
     - output
     - loop locked and output enabled, on ref_clk
   * - cal_fail
     - output
     - no band reaches the target, on ref_clk

Registers
---------

APB3 on ref_clk with byte addresses. A write to a read-only or unmapped address, or of N
outside 12 to 16, is refused with pslverr and changes nothing.

.. list-table::
   :header-rows: 1
   :widths: 9 10 34 9 38

   * - Address
     - Name
     - Bits
     - Reset
     - Function
   * - 0x00
     - CTRL
     - [0] enable, [1] bypass
     - 0x1
     - enable runs the sequence, bypass selects ref_clk on clk_out
   * - 0x04
     - DIVIDE
     - [4:0] N
     - 16
     - 12 to 16
   * - 0x08
     - BAND
     - [2:0] band, [8] override
     - 0x000
     - override skips the search and uses band
   * - 0x0C
     - PUMP
     - [2:0] icp, [8] override
     - 0x000
     - override skips the trim and uses icp, I_CP = (4 + icp)·I_u
   * - 0x10
     - ANALOG
     - [0] cint_sel, [5:4] kv
     - 0x20
     - cint_sel adds the 12 pF segment to C_int, kv sets the vccs gain
   * - 0x14
     - STATUS
     - [0] lock, [1] cal_fail, [2] calibrating, [6:4] band, [10:8] icp, [19:16] state
     - read only
     - band and icp in use, sequencer state
   * - 0x18
     - COUNTS
     - [11:0] count at the low tap, [27:16] count at the high tap
     - read only
     - the last calibration's counts over 512 reference cycles

A write to DIVIDE, BAND, PUMP or ANALOG restarts calibration with the output gated first.

Operating modes
---------------

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Mode
     - Entered by
     - clk_out and core
   * - Reset and off
     - rst_n low, or CTRL.enable = 0
     - low (ref_clk with bypass). pd high: oscillator, vccs and pump stopped
   * - Calibration
     - enable after reset, a restarting write, loss of lock
     - gated low (ref_clk with bypass). Band search, gain trim, loop closing
   * - Locked
     - four exact 64-cycle windows
     - N·f_ref, lock high
   * - cal_fail
     - target outside the chosen band's window
     - gated low (ref_clk with bypass), cal_fail high until a restarting write
   * - Bypass
     - CTRL.bypass = 1, in any of the above
     - ref_clk, switched without a pulse under 0.5 ns
   * - Overrides
     - BAND.override, PUMP.override
     - the band or icp given, for characterisation

Frequency plan
--------------

The ring has eight bands. The 3-bit code is decoded inside the ring into seven thermometer MIM
units a stage (13.1 fF for the first down to 7.1 fF for the last), so that each band is about
13% faster than the one below at every corner. The controller counts each band at the precharge
ladder's taps, which sit at 7/18, 9/18 and 11/18 of vdda (0.70, 0.90 and 1.10 V at 1.8 V) and
so follow the supply. A target is accepted only between a band's counts at the low and the high
tap, so every frequency from 600 to 800 MHz must lie inside some band's window at every corner,
at both temperature ends and at the crossings of process, supply, temperature and passives,
with adjacent windows overlapping by 3% or more (rows cal_low, cal_high and cal_overlap).

The gain trim picks the pump code for which (4 + icp) times the count span between the taps is
nearest 819. At ff_cold the oscillator gain is high enough that the trim stays at its floor,
icp 0, for every N, and the loop bandwidth there stays inside the 1 to 2 MHz rows with either
value of cint_sel (see the bandwidth rows below).

Electrical characteristics
--------------------------

The table gives the worst value of each row at each corner: tt (1.80 V, 27 °C), ss_hot (ss,
1.71 V, 125 °C, resistors and capacitors high) and ff_cold (ff, 1.89 V, -40 °C, resistors and
capacitors low). Oscillator and divider rows are run at both temperature ends of each corner,
and mismatch rows in 20 seeded samples at tt. The Source column says whether a figure comes
from the schematic, from netlists with the pump's extracted layout, from the real-number model
with parameters measured on those netlists, from the routed controller, or is an estimate.
Limits are the specification's, and rows that are not in the specification are the project's
own. A row marked pending is listed in signoff/pending with its reason.

The table is written by ``tools/datasheet.py`` from the values of the whole CI run of commit
6694670 (``build/signoff/pll/spec/values.csv`` and its pump counterpart), every row at every
corner.

.. include:: characteristics.rst

Jitter and reference input
--------------------------

The jitter rows are estimates, integrated from 10 kHz to 25 MHz, that the noise bench builds
from every source of the loop at its lock point at N = 16. The ring's noise is taken through its
impulse sensitivity function and the .noise of its devices at the cycle's bias points. The vccs
and bias devices act as frequency noise. The pump's devices count while up and dn are on, C_prop
adds its kT/C at each reset, and the reference buffer, the detector and the divider add the
timing noise of their edges. Sources at the detector input reach clk_out raised by
20·log10(N), 24 dB at N = 16, inside the loop bandwidth. The noise bench prints each source's
part (jitter_<source>_ps) and doc/plots/phase_noise.png draws them.

The estimate assumes a reference with the phase noise of a typical catalogue 50 MHz crystal
oscillator, listed below. This is an assumed input, not a measurement of any part. With this
profile the crystal contributes 0.16 ps at every corner (noise bench in the CI run of commit
6694670, schematic blocks with the extracted pump). If your oscillator is noisier, add its phase
noise plus 20·log10(N), integrated over the loop bandwidth, to the figures in the table.

.. list-table::
   :header-rows: 1

   * - Offset
     - 100 Hz
     - 1 kHz
     - 10 kHz
     - 100 kHz
     - 1 MHz
     - 10 MHz and above
   * - L(f), dBc/Hz
     - -105
     - -130
     - -145
     - -150
     - -153
     - -155

Blocks and area
---------------

.. list-table::
   :header-rows: 1

   * - Block
     - Design
     - Supply current (tt)
   * - nocg
     - Inverter chain from ref_clk: rst 0.17 to 0.60 ns, ref_pfd 2.2 ns, phi1 and phi2 non-overlapping
     - 23 µA
   * - bias
     - Switched-capacitor reference I_u = V_ref·C_ref·f_ref (2.87 µA, C_ref 0.1 pF MIM), resistor-based 10 µA for the amplifier and the oscillator base
     - 32 µA
   * - pfd
     - Nine-gate NOR three-state detector with a delayed reset and skewed output drivers
     - 21 µA
   * - pump
     - Cascode pump, I_CP = (4 + icp)·I_u from 100 µm² PMOS and 16 µm² NMOS units, switched legs steered to vctrl or vbuf, complementary-input unity-gain amplifier, C_prop 0.916 pF and its reset gate (n 120 µm, p 168 µm, with dummies). Drawn, see below
     - 201 µA
   * - cint
     - 36 pF MIM, 12 pF segment on an lvt transmission gate of 241 Ω or less at the corners and 384 Ω at ss, 1.71 V, -40 °C (zero at 30 MHz or more), held at vint by a follower while off
     - 4.7 µA
   * - vset
     - res_high_po ladder of 18 units and T-switches for the taps at 7/18, 9/18 and 11/18 of vdda (0.70, 0.90 and 1.10 V at 1.8 V)
     - 3.6 µA
   * - vccs
     - Degenerated nfet_01v8_lvt input, kv bits on the degeneration, base current, every current twice the ring's so that the mirrors into the ring are 1x and 1.43x
     - 452 µA
   * - ring
     - Three current-starved stages, the 3-bit band decoded into seven thermometer MIM units a stage (7.1 to 13.1 fF) for steps of about 13%
     - 376 µA
   * - obuf
     - Phase receivers, duty-cycle restorer on the fall of the oscillator clock, synchronised glitch-free gate and bypass select with the oscillator side released on ref_clk, clk_out driver
     - 338 µA without the restorer, which adds 112 µA at 792 MHz
   * - dmc23
     - TSPC 2/3 cell, hvt PMOS on dynamic nodes
     - 81 µA for four cells
   * - divctl
     - Range extension for N = 12 to 16 and the fb_clk latch
     - included above
   * - pll_ctrl
     - Registers, sequencer, fb_clk Gray counter and crossing, lock detector
     - 938 sky130_fd_sc_hd cells after the stock OpenROAD flow, core 23,543 µm² (flow bench, run lead.flow)

Two parts are drawn. The pump with C_prop and its reset switches covers 53,415 µm² (178 by
299 µm, ``signoff run signoff/pump.toml``, extracted layout), and the controller routed by the
stock OpenROAD flow has a core of 23,543 µm² at 48% utilisation with 938 cells (flow bench, run
lead.flow). The other analog blocks are schematics, so their area is not reported.

The currents are from the block benches at tt (vco bench at 808 MHz and divider at 800 MHz on
the schematic; the pump's 201 µA from the pump cell bench on the extracted pump, run
lead.cell_tt; the other detector-side blocks from the pump bench before the pump was drawn;
the vccs from an operating point at the lock point's 0.915 V and kv = 2, scratch run
h_vccs/pw_tt_27, schematic).
The obuf figure predates its oscillator path release, whose ten logic devices switch only while
the oscillator path is unrequested, and was not measured again. The duty-cycle restorer's
112 µA was measured at tt and 792 MHz (run h_obuf/edge, schematic).

Pump layout
-----------

The pump, its switch network and C_prop are drawn by ``layout/pump.tcl``, a Magic script that
places the PDK's device generators in rows and joins each terminal to a straight metal3 track in
the channel beside its row, with metal4 trunks on the left. Every transistor sits in its own
guard ring. The 100 µm² source units and their cascodes share one interdigitated row, the sinks
and theirs another, each with the reference units among the leg units and a dummy at each end,
and the amplifier's input pairs are split ABBA between dummies. C_prop (cap_mim_m3_1,
21.25 µm square, top plate on vctrl) and the 10 µm buffer MIM form the bottom row. Ports are
labelled on metal4 in the top cell.

The tracks of a channel are ordered so that the supply tracks lie between the down-going and the
up-going groups, and the steered nodes xup and xdn get 2 µm gaps. A few femtofarads from xup to
a switching gate line moved the static phase error by 150 ps in the first layout.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Area
     - 53,415 µm² (178 by 299 µm)
     - ``signoff run signoff/pump.toml --only drc,lvs,pex``
   * - DRC
     - no violation (KLayout deck and Magic)
     - same
   * - LVS
     - 115 devices and 15 ports match
     - same
   * - Wiring capacitance
     - 2794 fF in all, 224 fF on vctrl of which 114 fF to vint
     - same, extracted layout (capacitance only)

The 114 fF from vctrl to vint is reset with C_prop and acts as 12% more C_prop; the model reads
1.03 pF at tt. Every bench of ``signoff/pll.toml`` that holds the pump runs on this extracted
netlist, and ``signoff/pump.toml`` judges the drawn pump alone (pump_static_phase).

.. image:: plots/pump_layout.png
   :alt: Pump layout

Real-number model
-----------------

Each analog block has a model in ``model/`` written as its equations: the detector's delays,
the pump's up and down currents for each icp code with the leakage of vctrl and vint, the
switched-capacitor filter as charges moved by rst between C_prop, the capacitance on vctrl as a
held pump pulse sees it and C_int, vset's levels and resistance, the oscillator's frequency as a function of vctrl,
band, kv and temperature, and the divider. ``tools/characterise.py`` measures every parameter on the
transistor blocks at the corner (through signoff's header and netlist) and at both temperature
ends where the oscillator needs them, so no committed parameter file feeds a corner bench.

The capacitance on vctrl is taken from a kick run, one 1 ns pump pulse from lock against the same
run without it, rather than from the small-signal run. The pump amplifier's input pair follows
vctrl at 100 kHz but lags a pulse, so a held step sees 667 to 842 fF where the small-signal run
reads 582 to 672 fF (ff_cold to ss_hot). The pump's net charge per pulse is not yet modelled as
a function of the lag: the transistors deliver about 1.2 times I_up times the lag at 0.3 ns and
0.8 times at 1 ns, so their loop gain near lock is 5 to 14% above the model's (listed in
``signoff/pending`` as model_kick).

Plots
-----

.. image:: plots/tuning_tt.png
   :alt: Tuning curves at tt

.. image:: plots/lock_tt.png
   :alt: Lock transient at tt

.. image:: plots/phase_noise.png
   :alt: Phase noise by source
