Design failures
===============

Each note gives what was seen, its cause and the fix. All were found on the schematic in
ngspice.

Oscillator
----------

Ring inverter PMOS on pfet_01v8
   At a fixed reference current the ring ran 19 to 30% faster at 125 °C than at -40 °C. The
   high threshold of pfet_01v8 and its steep temperature slope moved each stage's trip point.
   The inverter devices are now pfet_01v8_lvt at L = 0.35 µm, which brings the fixed-current
   drift to -3 to +6%.

Band current units in the ring
   Scaling the starving current with the band added the drain capacitance of 100 µm² PMOS units
   to each stage's virtual supply. With drain-side switches the top bands stopped being starved
   and band 7's window ratio fell to 1.03. With source-side switches the ratio fell to 1.08 to
   1.15 in every band. The bands are now capacitors only.

Non-monotonic tuning at ff_cold and 125 °C
   With too little base current, band 7 at vctrl = 0.6 V ran in a small-swing mode at
   1318 MHz, above the 1248 MHz it reached at 0.75 V. The base current was raised against the
   vctrl current, and every corner is now monotonic.

vccs mirrors on pfet_01v8
   At 100 µm² of gate, pfet_01v8 needed 1.4 V of source-gate voltage, vbp sat at 0.4 V and at
   -40 °C the base reference device could not sink its 10 µA. The mirrors are now
   pfet_01v8_lvt, which puts vbp at 1.1 to 1.3 V.

Reference synchroniser with ref_clk stopped
   With ref_clk held low, the flip-flops of the bypass path kept their power-up state, which
   could hold the oscillator path closed. bypass = 0 now clears both reference-path masters.

Divider
-------

TSPC charge sharing
   With the clock PMOS at the supply end of the first-stage stack, the stack's inner nodes
   shared charge into the dynamic node after the rising edge, and the count flip-flop set when
   it should not. Every swallow was lost (N = 17 counted 16 at tt and 500 MHz). The clock PMOS
   now sits next to the dynamic node in every first stage.

PMOS leakage on dynamic nodes
   At ff and 125 °C, pfet_01v8 at L = 0.15 µm leaks about 190 nA/µm. Held nodes in the slow
   cells drifted, and the chain failed at 50 MHz and drew crowbar current at 100 MHz. Every PMOS
   on a dynamic node is now pfet_01v8_hvt, and the count and output stages were widened to
   recover speed.

Detector and pump
-----------------

nfet_01v8_lvt bins by total width with nf
   Groups of nf = 2 and nf = 4 with the same finger width differed by 12 mV in threshold, which
   gave 11% up/down mismatch, and W = 4, nf = 2, L = 4 stopped the simulation at 125 °C with
   "Vsat at current temperature is not positive". Matched and current-setting lvt devices are
   now repeated single-finger instances.

Title line of an included subcircuit file
   A first line without ``*`` was read as a transmission line element. Every circuit file now
   starts with a comment line.

Break-before-make steering
   Complementary switch drives crossing at mid-rail left both pump switches partly off. The
   switch nodes moved by 0.1 V and dumped -0.9 fC a cycle, about 45 ps of static phase error.
   The detector's output drivers are now skewed so that the output switch closes before the
   idle one opens.

Slow reset switch
   At W = 12/18 µm the reset switch left 28% of the C_prop voltage at ss_hot. It is now 80/112 µm
   with local drivers.

Junction leakage of the reset switch
   n+ junctions leak about 11 pA per µm of width at ss_hot. The reset gate's leakage was
   balanced with the p+ junctions of a standard PMOS, from -0.28 nA to -25 pA on vctrl.

Code changes disturb the reference
   Switching the icp legs dumps gate charge onto ib_cp, which takes about 10 cycles to recover
   at 2.86 µA. The pump bench changes the code once and waits 6 cycles.

Bias
----

Servo start-up dead time
   After pd fell, the 100 µm² PMOS tail reference (about 1.8 pF) was charged by only 5 µA, so
   the servo did nothing for 0.6 µs. A start-up circuit now pulls vbp down until a sense PMOS
   conducts.

Servo ringing
   A PMOS mirror of 10/10 µm put a pole near 2 MHz, next to the 1 MHz crossover, and ib_cp
   overshot by 80%. The mirror is now 40/2.5 µm, in weak inversion, which moves the pole about
   four times higher.

Sampled hold voltage
   The amplifier regulates the mean of the hold sawtooth, but C_ref samples hold at the end of
   phi1, 2.4 to 3.7% lower, and the gap depends on phi1's duty. The 0.25 pF reservoir on hold
   trades this spread (±0.65%) against loop speed.

Loop bench
----------

Control voltage drift before the loop closed
   With vctrl and vint preset only by initial conditions, the start-up of the pump and bias
   moved vctrl by 23 mV in the first 600 ns. The oscillator then ran 1.2% fast and the first
   comparison came 0.8 ns late instead of 1.25 ns. The bench now holds vctrl and vint at the
   preset until 5 ns before the detector is enabled.

Unsettled pump at the first comparison
   With only the bias started from its settled state, the pump's amplifier and cascode biases
   were still moving when the loop closed. vctrl rose by 3 mV in 10 ns with the pump idle, and
   the first up pulse moved vctrl down by 20 mV. The loop runs now start every node of the
   core, except the oscillator and divider, from a settling run at the preset.

Rows not met yet
----------------

Each row below stays in ``signoff/pending`` with its best figure. An attempt is a design change
that was simulated against the row.

cal_low, attempt 1
   With capacitor-only bands, band 0 at vctrl = 0.75 V runs at 651 MHz (125 °C) to 664 MHz
   (-40 °C) at ff_cold, above the 600 MHz that N = 12 needs inside the calibration window. A
   wider capacitor span raises the top band step, which is already 12 to 14.5% against the
   planned 9%. Scaling the starving current with the band was tried and dropped (see Band
   current units in the ring). The next attempt is a fourth band bit, which keeps the steps at
   9% over a wider span.

cal_overlap, attempt 1
   The same band design leaves 1.6 to 2.9% of overlap between adjacent calibration windows at
   ff_cold and at ss_hot 125 °C, against 3%, because the top steps are 12 to 14.5%. The fourth
   band bit of the cal_low attempt addresses both rows.

static_phase_mismatch, attempt 1
   The pump bench gives 57 ps at tt without mismatch, but 183.6 ps in one of 20 mismatch
   samples (two samples exceed 150 ps). The worst case is vctrl = 1.2 V with icp = 0, where the
   up current exceeds the down current by 12.5% without mismatch and by up to 16% with it, so
   the pulse width that balances the charge moves. The next attempt is a longer cascode on the
   up side, which holds its output resistance near the top of the control range, and larger
   unit devices for matching.
