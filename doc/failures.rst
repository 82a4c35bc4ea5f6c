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

Divider swallow stage at ss_hot, -40 °C
   The divider bench counted 12 for N = 13 and 14 for N = 15 at 1.5 GHz at ss_hot, -40 °C
   (every other case exact). In the first cell, clocked at the full rate, the swallow
   flip-flop's three-PMOS first-stage stack (0.84 µm each) pulled its node to only 0.7 V within
   the low half of the input clock; the old cell had 4% of margin above the 1.25 GHz that
   calibration may reach. The stack is now 1.68 µm wide with the clock device still hvt, and
   scratch runs at ss, -40 °C count N = 13 and 15 exactly up to 1.8 GHz.

Reset of C_prop not settling
   Small-signal and pulsed-charge runs of pump, cint, vset and vccs (scratch decks) found
   415 fF of parasitic capacitance on vctrl at tt (not the 0.9 pF that the first loop's lock
   transients suggested) and a reset that did not settle: 13.7% of the C_prop voltage remained
   at tt, vctrl = 1.05 V, and 77% at ss, -40 °C. The transmission gate is weakest between 0.9
   and 1.05 V, where the lvt NMOS has lost its overdrive to body effect and the standard PMOS
   has little. A gate without dummies settled but left -42 mV of offset and a -41 dBc ripple;
   an lvt PMOS brought five times the channel charge per conductance and 3.1 nA of net
   leakage at 125 °C. The kept gate is n 120 µm lvt and p 168 µm with half-size dummies on
   vctrl and vint, a 6/12 then 32/64 µm driver chain and an always-on pass gate in the rst path
   that aligns the two gate edges within 25 ps. The residue is now 0.74% at tt, 0.70% at ss_hot
   and 0.50% at ff_cold (vctrl 0.6 to 1.2 V), C_par at 0.9 V is 545, 587 and 499 fF, and C_prop
   is 0.916 pF (w = l = 21.25 µm) for R_eff = 12.5 kΩ at tt. At ss, -40 °C the residue is still
   5.6% at 0.9 V and 54% at 1.05 V; it stands in ``signoff/pending`` under crossings.

Dummies on vctrl alone
   With the reset gate's dummies on vctrl only, the pump bench gave 65.8 ps at tt. The bench
   forces vctrl, so each reset pulls vint (36 pF) only part of the way, and the charge released
   on vint without its dummies relaxed over about ten cycles into the measured ones. The vint
   dummies are back, and the bench gives 30.6 ps at tt and 35.1 ps at ss_hot.

Controller
----------

Gain trim by search
   The first sequencer chose icp by a serial search with a 16-bit product, a 17-bit error and
   best-code registers (1260 generic cells for the whole controller). The nearest code is the
   largest icp with (2·icp + 7)·span ≤ 2·TRIM_TARGET, so span is now compared with seven
   constants fixed at elaboration, and the band step-back test is one adder against a constant:
   927 generic cells, 843 sky130_fd_sc_hd cells (Yosys ``synth; dfflibmap; abc``, not the
   OpenROAD flow), 180 flip-flops.

Reset held from time zero
   A reset held low by a declaration initialiser gives no falling edge, so the asynchronous
   resets never fired in simulation and the reset test could pass on unknown state. The reset
   test now starts rst_n unknown and drives it to 0, as at power-on.

Real-number model
-----------------

Lost oscillator edges in lock
   In lock the model's clk_vco gave 714 edges in 64 reference cycles at N = 16 instead of 1024,
   while fb_clk and the lock status were right. The oscillator snapped its phase onto an armed
   target only from below, so when the femtosecond rounding of a wake delay landed just past
   the target the edge was skipped. The snap now accepts the target from either side; the logic
   bench counts N·64 edges in every lock case, and a model run went from 8.4 to 1.6 s.

Time truncated in a product (Verilator 5.046)
   ``$realtime * 1.0e-9`` gave whole nanoseconds, so feedback edges coincided with other events
   and the phase error read exactly 0. Each module now reads $realtime into a real variable
   first.

Zero-delay re-arm at time 0
   A divider target at or behind the oscillator's phase made it fire with zero delay forever.
   Such a target is no longer armed; the divider posts the next one on the phase update.

Icarus 13 differences
   A package variable connected to a port read 0, ``break`` did not leave a loop inside a block
   with a local declaration, ``case`` on a string failed, and ``!=`` against the controller's
   unknown outputs before reset never rebuilt the oscillator's curve. The model copies package
   values into module variables, parses parameters with flags and if-else chains, and compares
   with ``!==``.

Scattered pump currents
   Pump currents taken from the charge per cycle against the phase scattered by 5 to 10% from
   pass to pass at tt (about 1 fC a cycle of integration noise). The characterisation now holds
   each switch on for four cycles and averages the steady current over the last three; vctrl
   from 0.6 to 1.2 V moves it by 0.5% or less. Leakage is taken from the operating point with
   rst low and the switches open, not from idle cycles (3.9 nA of numerical charge there).

Loop bench
----------

Run time (review item L5)
   The bench searched the band and preset with serial oscillator runs (about 15 minutes) before
   a 20-minute lock run, and ff_cold passed its 45-minute time-out in a whole run. It now takes
   band and icp from the controller's own search and trim rules applied to oscillator runs in
   two parallel workers, settles the core without the fast blocks, measures the whole core's
   frequency in a short free run and moves the preset by its error, and runs 60 reference
   cycles. The model's characterisation runs beside it on one more worker.

Floating band-capacitor node
   The ring started with ph1 high, so the operating point put the floating band-capacitor node
   of stage 1 at the bottom of its swing, and the feedback period crept for more than 700 ns.
   The loop bench starts every ring phase low. The oscillator runner (tools/oscillator.py) still
   starts ph1 high, so its frequencies read up to 0.4% low in bands with a floating capacitor;
   the loop bench corrects its preset by the free run's measured frequency.

Count at a coincident edge
   With a clk_out edge within 7 ps of a ref_clk edge, counting output edges between crystal
   edges gave 15 then 16 in lock. Counts are now taken in intervals moved half an output
   period away from the mean output phase, so a real slip still shows as 15 or 17.

Step-response fit
   An output-error fit of the transistor response moved its gain by 22% between a free and a
   fixed drift. The fit is now an equation-error least-squares fit (each cycle's change against
   the error, its running sum, a constant and a ramp), unbiased within 0.4% at 61 cycles on
   synthetic responses with a 57 ps offset and 2 ps of edge noise.

Pedestal of the reset gate at ff_cold
   At ff_cold every reset leaves vctrl 3.7 to 3.8 mV above vint (about 3 MHz at 812 MHz/V).
   With vctrl held at the preset before release, neither the free run nor the model saw it and
   the loop met a -77 ps a cycle drift at release. Only vint is held now, so the free run, the
   preset and the model's frequency offset include the pedestal. The pedestal itself is the
   pump's, and stands in ``signoff/pending`` under the reference spur.

Pump samples starved in a whole run
   In the first whole run with every bench but the loop at a lower priority, two of the 20
   mismatch samples of the pump bench started beside the three loop runs, got almost no
   processor time and passed their 15-minute time-out, so static_phase_mismatch had no value.
   The pump bench's time-out is now 40 minutes, which covers the loop runs' 20 minutes.

Rows not met yet
----------------

Each row below stays in ``signoff/pending`` with its best figure. An attempt is a design change
that was simulated against the row.

cal_low and cal_overlap, attempt 1
   With capacitor-only bands, band 0 at vctrl = 0.75 V runs at 650 MHz (125 °C) to 662 MHz
   (-40 °C) at ff_cold, above the 600 MHz that N = 12 needs inside the calibration window, and
   adjacent windows overlap by 1.67% at ff_cold 125 °C and 2.92% at ss_hot 125 °C, because the
   top band steps are 12 to 14.5%. At a fixed band and vctrl the oscillator runs 2.08 times as
   fast at ff_cold as at ss_hot, and about three quarters of that spread comes from the
   res_high_po and MIM corners, because the ring current is a voltage over a resistor and its
   load is mostly MIM. Scaling the starving current with the band was tried and dropped (see
   Band current units in the ring).

cal_low and cal_overlap, attempt 2
   The ring was fed on scratch decks with a current that tracks the MIM corner, as a
   switched-capacitor reference would give. Band 7 then went as I^0.5, and at a fixed tracked
   current ff, -40 °C against ss, 125 °C was still 1.69 in band 7 and 1.47 in band 0. The source
   devices of the starved stages park near vdda between edges and dump their drain charge into
   the output, so the edges follow transistor strength and a passive-tracking current cannot
   cancel the spread.

cal_low and cal_overlap, attempt 3
   A current-fed ring (three inverters on one supply node fed by PMOS units, so f = I/(3·C·V)),
   self-biased MIM-coupled receivers for obuf, a switched-capacitor ring reference with a
   PMOS-input servo, and a vctrl share from a degenerated NMOS pair whose tails copy the
   switched-capacitor current. On scratch decks (oscillator with bias, nocg clocked at 50 MHz,
   vccs and ring) the spread of one band at one vctrl over tt and both temperature ends of
   ss_hot and ff_cold fell from 1.49 to 1.19, where the rows need about 1.45 or less; clk_out
   duty was 47.6 to 50.9%, and the ring current settles to 1% in 0.4 to 1.6 µs after pd falls.
   It is not in the product yet: every oscillator run of the vco, model and loop benches would
   need the clocked bias and its settling, and the pump's C_prop must be resized against the new
   vccs input. The rows keep attempt 1's figures.

static_phase_mismatch, attempt 1
   The pump bench gives 30.6 ps at tt without mismatch, but 163.4 ps in one of 20 mismatch
   samples (run lead.pump_tt; 183.6 ps before the reset gate was mended). The worst case is
   vctrl = 1.2 V with icp = 0, where the up current exceeds the down current by up to 16% with
   mismatch. The pump is matched and drawn next.

ramp_lock_losses
   Six lock losses at ff_cold are the cal_low miss seen by the model: at N = 12 and 13 band 0
   counts 596 and 550 over 512 cycles at 0.75 V, above the target of 512, so calibration sets
   cal_fail in each of those ramps. tt and ss_hot lose no lock (runs lead.model_tt and
   lead.model_ss_hot). The row follows the oscillator attempts above.

model_agreement and loop_gain_agreement at ff_cold
   Both rows missed at ff_cold on earlier versions of the loop bench (step 22.6 to 27.7%, gain
   23.1 to 29.8%). The first miss came from the reset gate's 3.8 mV pedestal on vctrl, which a
   bench that held vctrl before release hid from the preset and the model; holding only vint
   fixed that. A run with trtol 2 showed the rest of the step difference to be numerical noise
   of unresolved reset edges (10.9% there). With the free run shortened and its frequency taken
   over two reference cycles, the bench now gives 15.9% and 15.7% at ff_cold (run
   lead.loop_ff_cold), both met. At tt the gain row is met with little margin (19.4%): the
   transistor pump's first kick carries about 9% less charge than I_up times the pulse width
   and settles over about 2 ns, which the model does not carry yet (``signoff/pending``,
   model_kick).
