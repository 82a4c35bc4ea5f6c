Design failures
===============

Each note gives what was seen, its cause and the fix. Notes on the pump's layout and those that
name the extracted pump were found on the extracted layout, all others on the schematic, in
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

Calibration window against the oscillator spread, attempt 1
   With capacitor-only bands, band 0 at vctrl = 0.75 V runs at 650 MHz (125 °C) to 662 MHz
   (-40 °C) at ff_cold, above the 600 MHz that N = 12 needs inside the calibration window, and
   adjacent windows overlap by 1.67% at ff_cold 125 °C and 2.92% at ss_hot 125 °C, because the
   top band steps are 12 to 14.5%. At a fixed band and vctrl the oscillator runs 2.08 times as
   fast at ff_cold as at ss_hot, and about three quarters of that spread comes from the
   res_high_po and MIM corners, because the ring current is a voltage over a resistor and its
   load is mostly MIM. Scaling the starving current with the band was tried and dropped (see
   Band current units in the ring).

Calibration window against the oscillator spread, attempt 2
   The ring was fed on scratch decks with a current that tracks the MIM corner, as a
   switched-capacitor reference would give. Band 7 then went as I^0.5, and at a fixed tracked
   current ff, -40 °C against ss, 125 °C was still 1.69 in band 7 and 1.47 in band 0. The source
   devices of the starved stages park near vdda between edges and dump their drain charge into
   the output, so the edges follow transistor strength and a passive-tracking current cannot
   cancel the spread.

Calibration window against the oscillator spread, attempt 3
   A current-fed ring (three inverters on one supply node fed by PMOS units, so f = I/(3·C·V)),
   self-biased MIM-coupled receivers for obuf, a switched-capacitor ring reference with a
   PMOS-input servo, and a vctrl share from a degenerated NMOS pair whose tails copy the
   switched-capacitor current. On scratch decks (oscillator with bias, nocg clocked at 50 MHz,
   vccs and ring) the spread of one band at one vctrl over tt and both temperature ends of
   ss_hot and ff_cold fell from 1.49 to 1.19, where the rows need about 1.45 or less; clk_out
   duty was 47.6 to 50.9%, and the ring current settles to 1% in 0.4 to 1.6 µs after pd falls.
   It is not in the product yet: every oscillator run of the vco, model and loop benches would
   need the clocked bias and its settling, and the pump's C_prop must be resized against the new
   vccs input.

Calibration window against the oscillator spread, attempt 4
   The controller counted at the ladder's taps, 5/12 and 7/12 of vdda, while the vco bench read
   0.75 and 1.05 V, so at ff_cold (1.89 V) band 0 counted at 0.79 V and ran at 698 MHz there,
   not the 662 MHz that the bench showed. The vco bench now reads the taps through the ladder
   at the corner, and the taps moved to 7/18 and 11/18 of vdda, which alone brought
   cal_overlap to 5.8% and more and left cal_low at 651.5 MHz at ff_cold (runs sim_vco_ffc and
   sim_vco_ssh, old ring). The band is now seven thermometer units a stage for steps of 12.6 to
   14.5%, with band 0 about 14% slower, and every calibration row is met at every corner and
   crossing (runs h_ring/vco_tt2, vco_ssh, vco_ffc, x_ffhl, x_ssc, x_ffph and x_sspl,
   schematic). The switched-capacitor ring current of attempt 3 was not needed.

Band units on the binary band's fixed load
   Seven thermometer units (63.8 fF a stage) on the unchanged 34.4 fF fixed capacitor brought
   band 0 at the low tap to 576.8 MHz at ff_cold, -40 °C, but band 7 at the high tap fell from
   854.5 to 826.7 MHz at ss_hot, -40 °C (scratch run h_ring/scratch/c1, schematic). The
   switches of the switched-out units, 9.7 µm a stage instead of 7 µm, hang their drain
   junctions on the stage through their units and load band 7. The fixed capacitor is now
   31.5 fF, which gives 869 MHz (run h_ring/vco_ssh).

Band units sized on the fixed load alone
   Units in a geometric series on a 40 fF base with a ratio of 1.16 gave band steps from 15.8%
   at band 0 down to 11.3% at band 6 at ff_cold, -40 °C, and from 15.9% to 12.6% at ss_hot,
   125 °C (scratch run h_ring/scratch/c3, schematic). The stage does not slow in proportion to
   its capacitance, because its devices, the receivers and the switched-out units add to the
   fixed load. A fit gave f proportional to (Cb + Cin)^-1.25 with Cb about 65 fF, and the units
   are now a series on 65 fF with a ratio of 1.109, giving steps of 12.6 to 14.5% at tt, ss_hot
   and ff_cold (runs h_ring/vco_tt2, vco_ssh and vco_ffc).

Jitter set by the vccs diodes
   The noise bench estimated 10.98 ps of jitter at tt, of which the vccs and bias gave 8.85 ps,
   most of it white noise of the vbn diode xnb (5.09 ps) and the vbp diode xpa (4.37 ps) (run
   me2_noise_tt, schematic). The ring's sources and sinks mirrored the diodes at 2x and 2.9x, so
   the diodes' noise current reached the ring multiplied by the square of those ratios. The vccs
   now carries twice the ring's current from repeated fingers and resistor units, so the ratios
   are 1x and 1.43x while vbp and vbn follow vctrl as before. The estimate fell to 9.53 ps at tt,
   8.79 ps at ss_hot and 9.47 ps at ff_cold (runs a1_noise_tt, a1_noise_ss_hot and
   a1_noise_ff_cold, schematic).

vccs resistors halved by width
   Halving the degeneration and base resistors by doubling their width moved vbp by up to
   1.2 mV against the cell of one unit at tt (scratch deck dc_tt_27_vccs2, schematic), because
   the head resistance of res_high_po does not scale with width. Each resistor is now a pair of
   the original units in parallel, which matches to 0.3 mV or less at every corner and both
   temperature ends.

Scratch deck without the kit's ngspice behaviour
   A scratch deck with xma at w = 4 and nf = 4 stopped in the BSIM4 parameter check (Dsub
   negative, Pclm not positive). Without ngbehavior=hsa, ngspice chose the model bin from the
   total width rather than the finger width. Scratch decks now run with the same .spiceinit as
   the benches.

Loop bandwidth with the doubled vccs input device
   The doubled input device raised C_par on vctrl from 628 to 706 fF at tt, which lowered the
   loop bandwidth at N = 16 from 1.370 to 1.338 MHz and the phase margin from 65.1 to 63.7
   degrees, and raised the ring's share of the jitter from 6.38 to 6.51 ps (runs me2_noise_tt
   and a1_noise_tt, schematic). Three times the current (run a2_noise_tt) cost as much again
   for 0.45 ps less jitter, so the vccs stays at twice the ring's current.

Oscillator frequency read before the bias settled
   Oscillator runs read ph0 over twelve cycles after 20 ns. Runs of 150 to 400 ns showed that
   vbp and vbn settle after the start with a time constant of 4 to 9 ns, longest at low vctrl
   and 125 °C, so those readings were 0.04 to 0.10% high at band 0 and up to 0.26% high at
   0.6 V and 125 °C (scratch runs h_cpu/settle, schematic). Four cycles read after the same
   20 ns came out up to 0.28% above the old reading at 0.6 to 0.7 V and 125 °C (run
   h_cpu/vco_tt_first). The settling time now falls from 35 ns at 0.6 V to 20 ns at 1.2 V, with
   at least ten periods, and three cycles are read, which comes within 0.09% of the long runs.

Slow drift of the top bands
   At band 7 the frequency kept rising for about 100 ns after the start, reading 0.07 to 0.10%
   low at 20 to 30 ns against the mean over 100 to 200 ns at tt, ss_hot and ff_cold, although
   vbp and vbn had settled by 20 ns. The bottom plates of stage 1's band capacitors (xring.cb10
   to cb16) rose by 62 mV between 30 and 140 ns (scratch run h_cpu/settle/all_b7, schematic).
   No practical settling time removes it, so the top bands read 0.06 to 0.10% low. It is
   listed, not mended (oscillator_runner_start in ``signoff/pending``).

Fewer steps a cycle in the oscillator runs
   At 35 steps a cycle an oscillator run read 0.19 to 0.28% below one at 70 steps (0.07 to
   0.09% at 50) and took as much CPU as at 50, because the longer steps took more Newton
   iterations (scratch runs h_cpu/settle/s35_*, s50_*, s70_*, schematic). The step stays at 50
   steps a cycle.

Coarse settling with a breakpoint grid
   Running the settling time on coarse steps and the read cycles on a grid of breakpoints took
   12 to 23 s of CPU a point against 8 to 12 s for a plain run, because ngspice cuts the step to
   a tenth of the interval after each breakpoint, so every grid interval took four to five
   steps (scratch runs h_cpu/settle/c12_*, schematic). The idea was dropped.

Loop filter
-----------

C_int segment switch sized at ss_hot alone
   A regular transmission gate sized for 371 Ω at ss_hot (24/48 µm) rose to 12 kΩ near
   vint = 0.95 V at ss, 1.71 V, -40 °C, because both thresholds rise in the cold and neither
   half conducts near mid-rail. Both halves are now low-threshold (nfet_01v8_lvt 12 µm,
   pfet_01v8_lvt 48 µm at L = 0.35 µm), at most 241 Ω at ss_hot and 384 Ω at ss -40 °C, so the
   zero with the 12 pF segment lies at 30 MHz or above (scratch runs h_cint/cell, schematic).

C_int segment leakage from the nmos junction
   At ss_hot the 12 µm nmos of the segment switch leaks 40 pA from its n+ junction, the same on
   lvt and regular devices, while 48 µm of pfet_01v8_lvt leaks 3.7 pA (regular pfet 10.6 pA).
   The nmos is kept at 12 µm with its inner strips on vint, and the spur bench now measures
   the leakage with cint_sel at 0 and at 1 (0.113 nA at ss_hot, run h_cint/spur_ssh).

Output buffer
-------------

Bypass blocked with the ring stopped
   The gate bench's first runs failed two of five bypass checks at every corner (runs
   lead.gate5_tt, lead.gate5_ss_hot, lead.gate5_ff_cold): after an asynchronous reset in lock,
   where out_en falls and pd rises together, and at power-up with the oscillator path's latches
   holding 1, clk_out stayed low with bypass set. Those latches are clocked only by co, and the
   ring stops within one cycle of pd, so gate_osc kept the reference path closed until the PLL
   was enabled again. The first repair, two flip-flops on ref_clk that cleared the latches
   after two falling ref_clk edges without a request, passed every check (runs lead.gate6_tt,
   lead.gate6_ss_hot, lead.gate6_ff_cold) but added 56 devices. With them and the duty-cycle
   restorer, obuf had 203 devices instead of 134, and one divider case (N = 16, 1.5 GHz, tt,
   125 °C) took 45 s of CPU instead of 34 s on scratch runs, because obuf holds most of the
   devices of the oscillator and divider decks. The latches are now forced closed by a NAND of the idle request and the low
   half of ref_clk (10 devices). out_en and bypass change just after a rising ref_clk edge, so
   the first low half comes 9 ns or more after the request fell, when a running ring has long
   closed the path. Every check passes at every corner, with the shortest pulse 0.61 ns (runs
   lead.gate7_tt, lead.gate7_ss_hot, lead.gate7_ff_cold, with the duty-cycle restorer of the
   next note) and 0.594 ns at tt and 0.587 ns at ff_cold without it (runs lead.gate8_tt,
   lead.gate8_ff_cold), and the gate clock fault gives 0.175 ns at tt.

Duty cycle under mismatch
   With the phase receivers alone the 20 mismatch samples at tt gave 47.85 to 53.19% at
   clk_out, sample 3 out (run lead.duty_mc20). The minimum receivers' threshold spread on the
   1.45 V swing of the ring phases moved the edges (sample 3: ph0 51.5% at mid-swing, q0 52.4%,
   co 52.9%, clk_out 53.2%). A restorer that averaged co (40 kohm and 100 fF), compared it with
   vdda/2 and set the fall of cob through an lvt NMOS held the samples at 49.91 to 51.20% (run
   lead.duty4_mc20, and 49.90 to 51.25% in the whole run of commit 3577f5e). It was taken out
   again, because the loop settles over about 100 ns from the operating point and moves the
   rising edge of clk_out while it does, which is the edge that every oscillator run counts.
   In the whole run of commit 3577f5e the model bench's oscillator tables and the loop bench's
   presets moved with it: model_agreement rose from 6.2 to 26.8% at ss_hot and from 10.0 to
   more than 20% at tt, and cal_overlap at ff_cold, 125 °C went from 1.66 to 1.86%. Four
   earlier versions of the restorer had failed on their own: one control voltage on a PMOS and
   an NMOS limiter left co outside a 0.3 V window, comparing co and cob directly held the loop
   at 26%, comparing the averages of co and cob left a 1% offset, and a regular-threshold
   control device settled too slowly for one sample in 20. The restorer came back in the form
   of the next notes, acting on the fall of clk_out alone, and the loop bench counts clk_vco.

Restorer on the fall of co
   The first restorer of this form starved the pull-down of co from the loop and slowed the rise
   of co with a weak pull-up, so that 50% lay inside its range. The pull-down's crowbar current
   then set part of the rise, which moved clk_out's rising edge by 2.4 ps over the control range
   (run h_obuf/olp1). With the loop's device between cx and the pull-up, its channel charge
   loaded the fall of cx and moved the rise by 4.4 ps (run h_obuf/prC). The rise of co now waits
   for a delayed copy of ce through a series pair, the loop's device sits behind a PMOS that is
   off before cx falls, a keeper on co recharges cx before every rise, and a buffer keeps cx off
   q0. The rising edges of clk_out move 0.014 ps while the falling edges settle by 18 ps, and
   clk_vco moves 0.002 ps over 300 ns (runs h_obuf/edge A and B, schematic).

Average of a logic node
   Through 10 kΩ the replica's unequal pull-up and pull-down resistances weighted the average by
   several points, and the input pair saw a ripple of about 0.5 V, so clk_out's duty changed by
   1.5 points between a 1 ns and a 2 ns average (runs h_obuf/mcx and h_obuf/mcy). The average is
   now taken through 59 kΩ against the pair's gate, and the reference sits near vdda/2, where
   the ripple is nearly symmetric.

Restorer offset
   With a 2 µm² input pair and a 2 µm² mirror the loop's offset had a sigma of 9 mV, and 20
   samples spread over 48.55 to 51.35% (run h_obuf/mcp1). Pair and mirror of 8 µm² each bring
   the offset to 3.4 mV (run h_obuf/ota) and the samples to 49.13 to 50.64% (run
   h_obuf/so_duty2).

Restorer start
   From an operating point where the ring stands, the loop started at an end stop and took 40 to
   50 ns. The gate bench's sweep starts with co low, so clk_out ran at 66 to 77% duty at the
   first enable, and gate_min_pulse read 0.376 ns at tt and 0.241 ns at ss_hot (runs
   h_obuf/so_gate_tt and h_obuf/so_gate_ss_hot). A window detector on a slow average of cr now
   holds vdcc at the mirror's diode voltage and dcc_a near dcc_b while the ring stands, with co
   at either level. The row reads 0.594 ns at tt, 0.602 ns at ss_hot and 0.608 ns at ff_cold
   (runs h_obuf/so_gate2_*).

Duty bench time steps
   At 50 steps a cycle the simulator's timing error on cr and clk_out drifts as the edges slide
   along the time steps, and the loop turns it into duty. One sample in 20 moved 0.41 points
   between the windows after a 60 ns settle (run h_obuf/mcf1), where 2 ps steps show it settled
   (run h_obuf/fine10), and with the loop held the same steps give a steady duty (run
   h_obuf/finef10). The duty bench now settles for 50 ns at 70 steps a cycle.

Restorer and the loop bench's transistor run
   At ff_cold the transistor run of the loop bench gave step_error 5.54% and a loop-gain
   difference of 2.70% with the old obuf and clk_out counted (run me2_loop_ff_cold), 6.15% and
   14.5% with the old obuf and clk_vco counted (run oldobuf_loop_ffc), and 9.78% and 17.2% with
   the restorer (CI run of commit 05983e9), while the settling run, which has no obuf, stayed at
   6.13 to 6.26%. The start offset that the transistor run reads from its first clk_vco periods
   moved between -977, -490 and +819 ppm in the same three runs, although the restorer moves
   clk_vco's edges by 0.002 ps on its own deck. The short 16-cycle fit therefore follows the
   numerical noise of the first periods, which a change of the netlist reshuffles. Both rows
   are met, but model_agreement moved by more than a point at ff_cold, which stays listed in
   ``signoff/pending`` (restorer_agreement) until the transistor run reads its start offset
   over a longer window.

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

Static phase error of the first pump (review item L4)
   The first pump gave 30.6 ps at tt without mismatch and 163 to 184 ps in sample 12 of the 20
   mismatch samples (vctrl = 1.2 V, icp = 0). With an ideal bias the up and down currents held
   in DC differ by only 0.2 to 0.4% between vctrl = 0.6 and 1.35 V, so output resistance was
   not the cause of the 12 to 15% slope mismatch at 1.2 V. That came from the switching of the
   down switch, whose overdrive is small near the top of the range. Ten DC mismatch draws gave
   3.3% sigma between the up and down currents, from 16 µm² PMOS and 4 µm² NMOS units, and
   4.1 mV sigma of amplifier offset, which shifts every idle switch node.

100 µm² PMOS units with gate switching
   With the unit sources at W/L = 20/5 µm and the legs still switched at the unit gates, the
   extra gate capacitance pulled ib_cp far off at each code change, and icp = 7 read 0.4 to
   15 µA of down current instead of 31 µA. Switching the legs at their cascode gates left the
   idle units in triode, and turning a leg on kicked ib_cp and vbn through their gate
   capacitance (35.6 µA down against 30.6 µA up 12 cycles after the change). The switched legs
   now run at all times, and two switches per leg and side steer the current to the output node
   or into vbuf.

Wider down switch
   Doubling the down switches to W = 4 µm moved the static phase error at vctrl = 0.9 V and
   icp = 0 from -33 to -72 ps, from the larger switch charge. They stay at W = 2 µm.

Amplifier offset
   Doubling the width of the amplifier's input pairs to 20 µm took the offset from 4.1 to 2.9 mV
   sigma for 9 fF more on vctrl. Four times the area gave 2.2 mV for 21 fF and was not taken.

No replica loop
   A replica loop that sets the sink current equal to the source current at the live vctrl
   corrects only the DC mismatch from output resistance, about 1 ps at the 410 ps overlap
   with the cascoded 100 µm² units. The larger terms are the switch-node charge and the
   detector's timing, which such a loop does not see, so the pump has none. The detector's
   overlap is kept as well: with 1.3% sigma of DC current mismatch it contributes about 5 ps.

Switching lines beside the up switch node
   The first layout of the redesigned pump gave -205 ps at tt in the pump bench and 178 ps in
   the pump cell bench, against 51 ps on the schematic, and the loop bench settled to -171 ps.
   Runs of the extracted netlist with single groups of its capacitors removed traced it to xup:
   without the 3.1 fF from xup to the dn gate line and the 9.6 fF from xup to xdn the error fell
   to 56 ps, while the 27 fF to the supplies, the vbuf wiring and a four times larger buffer
   capacitor changed nothing. Each edge of dn moved the charge coupled into xup to whichever
   output xup was steered to. The channel router had put xup's track last among the down-going
   tracks, next to the first gate track of the row below (dn). Tracks are now ordered so that
   the supply tracks meet between the two groups, and xup and xdn get 2 µm gaps, which leaves
   0.6 fF to dn and 2.6 fF to xdn.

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

Divider runs longer than their measurement
   The divider deck's settle_periods and measure_periods stayed at the hand-run values 3 and 8,
   so every case ran 13 fb_clk periods while the bench read 3 and 4. The bench now writes its
   own counts into the deck. With 2 settling and 3 measured periods a run at tt, -40 °C fell
   from 605 to 311 s of CPU (runs lead.vcodiv_tt, lead.div7, schematic), but in the whole run of
   commit 8ae3580 the first counted period of N = 16 at 1.5 GHz held 8 cycles at ff_cold, 125
   °C, so the divider had not left its start-up state after 2 periods. The bench settles over 3
   periods and measures 3, as the whole run of commit e055aaa shows with every count exact.

Yosys hung in ABC
   In the whole run of commit 8ae3580 the logic bench's synthesis and the same step in the logic
   fault's copy both stopped in ABC: yosys-abc had written its output and waited for the next
   command while Yosys waited for its completion line, until the bench's 15-minute time-out.
   Their temporary files were in the run folder. The bench now gives Yosys TMPDIR=/tmp, as the
   machine's tool notes ask (Know-how for this machine, Other tools). Three runs by hand with the
   same folder path did not hang, so the cause was not reproduced, and the whole run of commit
   e055aaa passed both.

Stock flow
----------

Tie cells against hold buffers
   The first routed controller broke npc.2 where a conb_1 tie cell abutted a dlygate4sd3_1 that
   hold repair had placed beside it, as the stock flow's trap list warns. flow/tie_padding.tcl
   pads conb_1 by one site on each side before each legalisation (run lead.flow).

OpenSTA crash in the fanout count
   The one-corner timing runs crashed in the count of maximum-fanout violations until
   report_check_types had run in the same session, so flow/corner_timing.tcl runs it first.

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

Newton iterations below the resolution of time
   The oscillator's time_after() iterated until the phase was within 1e-10 cycles. After a few
   milliseconds a double of absolute time cannot resolve that, so most calls ran to the limit of
   40 iterations (11.5 a call over a 5 ms ramp) and a 20 ms ramp took 23 to 30 s. The iteration
   now also stops on a step under 1e-18 s. Three ramps gave identical figures and traces, in 9
   to 10 s each (model harness run by hand on the parameters of run lead.model_ss_hot).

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

Pump layout
-----------

Generator cells placed 0.265 µm off
   The first build stopped at its own placement check, with xmat1 0.265 µm low and to the left.
   magic::gencell puts the corner of a cell's FIXED_BBOX, which is the centre line of the guard
   ring, at the box, while the selected instance reports the outer well edge. Every MOSFET is now
   placed by its ring corner, and the script still compares the instance centre with the place
   asked for and stops on a difference.

Metal1 overlap of via1 on the stripes
   Magic's full rules reported 4604 via.5a errors (extracted layout, build/signoff/pump/drc).
   The generator's source and drain stripes are 0.23 µm of metal1, narrower than the 0.26 µm via1,
   so the metal1 passed the via by 0.03 µm on only part of each edge. The guard ring's top side
   and the gate contacts had the same fault. A metal1 patch now extends 0.03 µm past every via1
   along the shape it sits on.

Metal1 area of the unused gate contacts
   534 met1.6 errors (Magic) and 178 m1.6 errors (KLayout). The generator puts a 0.29 by 0.23 µm
   metal1 pad on each bottom gate contact, 0.067 µm², under the 0.083 µm² minimum, and only the
   top contacts were covered by the gate bar. The bar is now drawn over the bottom contacts too.

Source stubs against the gate via in small devices
   96 met2.2 errors (Magic) in the 0.42 µm devices. The metal2 stubs started at the stripe centre
   and came within 0.11 µm of the gate's via1 pad above. The stripe vias now sit at the lower end
   of each stripe, which also shortens the parallel vctrl and vint stubs of the reset gate.

C_prop too close to the first track
   capm.11 (Magic, 1.34 µm) and capm.2b (KLayout, 1.2 µm) failed between the MIM's bottom plate
   and the first metal3 track, 1.0 µm away. The channel margin went from 1.2 to 1.6 µm.

vctrl to vint coupling
   The first clean layout of the earlier schematic (8/2 µm units) had 140 fF of wiring
   capacitance between vctrl and vint (extracted layout, signoff pex in build/signoff/pump),
   which adds to C_prop. Moving the stripe vias to the stripe ends brought it to 113 fF, and the
   layout of the redesigned schematic has 114 fF. About 44 fF of it lies between the interleaved
   stripes of the reset gate's fingers and 40 fF comes from Magic's extraction of the MIM cell
   itself (a lone xcprop generator cell), so the routing adds about 30 fF. The total wiring
   capacitance on vctrl is 226 fF.

Spur bench
----------

Ripple lost at the default reltol
   At reltol = 1e-3 the lock run read a fundamental of 145 uV and a drift of +1 uV a cycle.
   The tolerance on 0.9 V is about 1 mV, more than the ripple itself. With reltol = 1e-4 it
   read 258 uV and +13.1 uV, at 1e-5 265 uV and +14.4 uV, and a 20 ps step limit at the default
   reltol gave 255 uV. The lock runs now use reltol = 1e-4 (30 s each at tt).

Zero-charge phase of the held vctrl
   The search run holds vctrl through 10 ohm, so the source takes the reset glitch and the pump
   pulses that a free vctrl would carry. Its zero lay 10 to 40 ps from the phase at which a free
   lock run stops drifting (2198 against 2206 to 2235 ps at tt, depending on reltol and the step
   limit). Because a residual charge of 1 fC a cycle leaves 0.7 mV on C_prop for most of the
   period, the fundamental moved from 46 to 250 uV across 80 ps. The zero is now placed by the
   drift of two lock runs 40 ps either side of the search's zero, and a third lock run is made
   there. The fundamental is interpolated to zero drift between the third run and the nearest
   run of opposite drift.

Fit of the fundamental with a straight line
   A least-squares fit of offset, line, sine and cosine read a held step 0.16% low, because the
   line also takes up the harmonics of a periodic waveform over a whole number of cycles. The
   drift is now taken from the means of whole cycles, which a periodic waveform leaves equal.

Search charge read across the edge of the time-step grid
   With the 20 ps grid on the measured cycles only, each charge window began in a cycle of
   200 ps steps and ended on the grid. At ff_cold the windows read +3.7 to +5.3 fC a cycle at
   every phase from -150 to +150 ps while the cycles between them read -1.9 to +0.5 fC, so the
   zero was extrapolated to -4 ns and every lock run that followed was far from lock (spur
   -37 dBc, meaningless). A scratch run with the grid on every cycle of the search read -1.06
   and +0.78 fC at -150 and 0 ps, with equal pairs. The grid now covers every cycle from the
   first window on, and the searched phases span -450 to +200 ps to leave room for the reset
   pedestal, which is largest at ff_cold (zero at -124 ps there, run c_ff_cold2).

Bias cell still settling after 100 cycles
   From its operating point the bias servo starts with its gate at vdda. At tt ib_cp and the
   pump's vbn were still 3 mV off after 110 cycles (629.5 against 626.5 mV, run
   h_spurnoise/scratch_tt), so the search charges read up to 19% low at tt and 33% at ss_hot,
   and the runs that followed drifted. The first leakage run, started from the search run's
   steady nodes, saw the servo kicked at time zero ring over some 30 cycles. The bias cell,
   reference clock and nocg now settle alone for 150 cycles (about 8 s), and every later run
   starts from their state. Alone the bias is still 0.5 mV off after 100 cycles at ss_hot (run
   h_spurnoise/bc_ss).

Drift of vctrl scattered with the time steps
   Cycle means of vctrl jumped by about 30 µV from cycle to cycle. One lock run read -56.6 or
   -51.5 µV a cycle depending on its window, and the ss_hot spur read -70.9 or -85.6 dBc in two
   runs. The drift is now read from vint, which follows vctrl at every reset and changes
   smoothly. The old lock records then give -53.95, -79.9 and -50.2 dBc at tt, ss_hot and
   ff_cold, whatever the window. At ss_hot the spur sits near a null of the ripple phasor, which
   is why the old scatter moved it so much.

Search with vint free after a short start
   At ff_cold vint had not settled below vctrl by the reset pedestal, and its charge swamped the
   pump's. The windows read +0.53, +0.43 and +2.03 fC and the zero landed 546 ps off (run
   h_spurnoise/spur_v2_ff_cold). The search now holds vint too and sums both sources' charge,
   and its zero lies within 0.5 to 7 ps of the lock runs' zero.

Overlapping time-step grid at tt
   The skew (2.23 ns) is shorter than the grid span plus its lead (2.5 ns), so ngspice warned
   of non-increasing PWL points. The spans are now merged.

Idle pump leakage not settled
   Started from the search state, the leakage still drifted after 35 cycles (66 to 74 pA at
   ss_hot). Started from the settled bias, 10 cycles come within 0.4% of a 40-cycle run (90.6
   against 90.3 pA on vctrl at ss_hot, run h_spurnoise/scratch_ss).

Spur bench time
   On the extracted pump a corner took 7.1 to 8.5 CPU-minutes, mostly in the 111-cycle search
   run. With the bias settled alone, a 4-cycle search at two phases, two lock runs of 2 + 3
   cycles and 10 + 5 leakage cycles it takes 3.5 to 3.6 (runs h_spurnoise/spur_v5_*). Taking
   the skew from the bias run with the feedback path and detector added raised that run from 8
   to 30 to 41 s and read the skew 19 to 25 ps off. A 20 ps grid with 200 ps steps in the lock
   runs cost 55 s against 37 s and moved the drift by 8 µV. A 1 ns step limit in the leakage run
   saved 20% but moved the vctrl leakage from -1.6 to -2.2 pA at tt. None of these was kept.

Pulse window opened by the detector's outputs
   With the pulse window opening where up or dn passed a tenth of vdda, the pulse part at zero
   drift read 3.4 µV at tt, but 12.9 µV with the level at 5% and 19.0 µV at 20%. vctrl moves by
   about 0.1 mV some 100 ps before up or dn rise, through the detector and the pump's switches,
   and that movement fell in the pulse or in the rest depending on the level (run s_spur_tt,
   schematic except the extracted pump). The window now opens at the first rising edge on
   ref_pfd or fb_clk after the reset, and the pulse part stays between 3.42 and 3.51 µV for
   levels of 3 to 50%.

Reset window closed with rst
   Closing the reset window where rst fell back left the ringing of vctrl after the gate opens
   in the rest. In lock0 at tt the pedestal and rest parts read 1982 and 2110 µV in near
   opposition against a total of 250 µV (run s_spur_tt). The pump buffers rst to its gate, and
   the deepest dip of vctrl (17 mV) comes 125 ps after rst has fallen to a tenth of vdda. Each
   window now runs on for 1 ns, the least gap that the nocg keeps before ref_pfd, or up to the
   next window. From 0.5 to 1.5 ns of settling the pedestal part moves by 0.8 µV or less at
   every corner.

Reference spur set by the reset gate's edges
   The plan put the spur on leakage, but 1 nA gives only 20 aC a period, about -100 dBc. Split
   by time window at zero drift, the reset window carries 333.0, 53.3 and 349.3 µV of the 333.4,
   47.5 and 360.3 µV fundamental at tt, ss_hot and ff_cold. The pump pulses carry 2.6 to 3.5 µV
   and the rest 6.9 to 18.3 µV (runs s_spur_tt2, s_spur_ss_hot and s_spur_ff_cold, schematic
   except the extracted pump). Inside the reset, vctrl dips by 17 to 28 mV for about 0.1 ns at
   the gate's edges, where the falling one of rsn and rsp leads the rising one by 15 ps
   (scratch runs diag_tt and diag_ff_cold, the lock1 decks with rsn and rsp saved). At ss_hot
   the edges are within 11 ps and the dips are 4 to 9 mV, so its ripple is 7 times smaller. The
   held pedestal, taken away while the gate is on, makes the remainder. No circuit was changed,
   because the row holds with 15.8 dB of margin at ff_cold. Matched rise and fall on rsn and rsp
   is where a lower spur would come from.

Pump benches
------------

Net charge scatter at the default reltol
   In the pump cell bench (benches/pump_cell.py) at reltol = 1e-3, runs that differed only in
   their phase list or maximum step gave net charges 0.05 fC apart, which is 5 ps of phase error
   at icp = 0. The holding sources carry the reset gate's channel charge, tens of fC each way,
   and the step error of that exchange does not cancel. The bench now runs at reltol = 1e-4,
   where the same changes move the zero by 1.5 ps or less (schematic pump, tt; the trial runs
   were not kept). The loop-level pump bench has the same scatter: at reltol = 1e-4 its tt
   figures moved by up to 6.5 ps (v12_icp0 from 5.7 to 12.2 ps, v06_icp0 from -29.0 to
   -23.7 ps).

Plain ngspice runs differ from signoff's
   The same deck gave 1 ps different zeros run by hand and under signoff. Signoff's ngspice
   runs in compatibility mode hs a, which moves the amplifier's operating point by a few
   millivolts. A development run outside signoff needs a .spiceinit with
   ``set ngbehavior=hsa`` in its run folder to reproduce signoff's figures.

Ungridded settling cycle in the loop-level pump bench
   The time-step grid covered each measured cycle and the cycle after it, so the settling cycle
   of the first phase of every case had coarse steps. In a trial schedule with two phases a case,
   the first case after the bias start and after the code change (vctrl = 0.6 V) moved by 11 ps
   at tt (v06_icp0 -40.7 ps against -29.0 ps, schematic pump). The coarse steps left an error
   on vint, which the reset returned through vctrl in the measured cycle. The grid now covers
   the settling and measured cycles of each phase, which moves v06_icp0 and v09_icp0 by 2 to
   3 ps on the drawn pump at tt, where their zeros lie between -450 and -150 ps.

Two phases a case in the loop-level pump bench
   Measuring only at -150 and +150 ps halved the segments and matched the four-phase schedule
   within 0.9 ps on the schematic pump at reltol = 1e-4. On the drawn pump most zeros lie
   beyond -150 ps and the net charge bends sharply between the two phases, so the extrapolated
   zeros were 4 to 18 ps off against a four-phase run of the same length (extracted pump, tt;
   the trial runs were not kept). The bench keeps its four phases.

Short recovery after the vint preset
   With 1 preset and 2 relax cycles the loop-level pump bench put v09_icp0 at -54 ps against
   -35 ps (reltol = 1e-4). The reset joins the 36 pF of C_int to vctrl for only 0.4 ns a cycle,
   so vint recovers from the preset over several cycles and the held source carries that charge.
   The bench keeps its 2 preset and 4 relax cycles.

ib_cp still settling in the loop-level pump bench
   With the drawn pump, ib_cp starts near 1.24 V while the bias cell's servo starts up, and
   then slews down at the bias current. After the bench's 100 cycles it was still 7 mV above
   its final 0.627 V at tt and 20 mV above 0.661 V at ss_hot (extracted pump, 150-cycle runs
   of the bench's own deck), so the icp = 0 cases were measured with a pump current 20 to 50%
   off. On the schematic pump it had settled by cycle 60. Waiting 160 cycles settled it (after
   140 cycles ss_hot still moved 0.104 mV between two cycles of equal phase), but a run then took
   about 9 min of CPU, and 23 runs a whole run did not fit in the hour. An initial condition on
   ib_cp with 40 cycles left the bias cell's servo moving 4 to 11 mV. The bench now feeds the
   pump's bias pins from sources at the bias cell's design currents, as the pump cell bench
   does, with 24 settling cycles and the same 0.1 mV check (about 4.7 min of CPU at tt). With
   the bias cell in the bench (160 cycles, run lead.pump_tt2, extracted pump) the cases read
   4.2, 9.5, -36.2, -18.0, 56.5 and -14.3 ps, against -1.8, 10.0, -31.4, -16.3, 10.4 and
   -4.4 ps from the sources (run lead.pump_tt3), so the bias cell's own ripple and slow servo
   move the case after the step to vctrl = 1.2 V by 46 ps. The spur bench keeps the bias cell,
   because its ripple on ib_cp at the reference rate is part of the spur. The settling was
   later cut to 12 cycles, which passed the check at every corner until the integrator below
   changed the circuit. The operating point at ff_cold then came out of dynamic gmin stepping
   with ib_cp at 632.0 mV instead of 630.2 mV, recovering with a time constant of about
   9 cycles, and ib_cp moved 0.37 mV in the check (run lead.pump_ffc2). The bench now settles
   over 30 cycles, which costs little because unmeasured cycles need about a fifth of the
   time points of a measured one.

Net charge read from integ() of the held control voltage
   The loop-level pump bench holds vctrl with a source, whose current is a train of spikes at
   the C_prop reset and the pump pulses. Integrating that current after the run with integ() put
   the zero at vctrl = 1.2 V, icp = 0 at 172.9, 50.8 and 23.3 ps with grids of 50, 20 and 10 ps
   (runs lead.pump_g50, lead.pump_tt4, lead.pump_g10, tt, extracted pump). A current-controlled
   source into 1 pF now integrates the charge with the simulator's own steps, shorted by a
   switch for the operating point. With a 1e15 ohm bleed in place of the switch, the source's DC
   current left about 1e5 V on the integrator, and in the ff_cold run of the whole run of commit
   8ae3580, whose operating point needed true gmin stepping, the integrator drifted by 0.66 µA
   and the zeros read 1.1 ns. With the integrator, the three icp = 0 zeros agree within 4 ps at
   grids of 5, 10, 20, 30 and 40 ps (scratch decks cut from the tt run to its 48 icp = 0
   cycles), so the grid is now 40 ps and a run takes about 3.6 min of CPU instead of 4.8. The
   pulse window of the grid now follows the corner's detector delay, because the fixed window
   ended 0.7 ns after the detector edges at ss_hot, where ref_pfd lags by 2.97 ns.

static_phase_mismatch, attempt 1
   The pump bench gives 30.6 ps at tt without mismatch, but 163.4 ps in one of 20 mismatch
   samples (run lead.pump_tt; 183.6 ps before the reset gate was mended). The worst case is
   vctrl = 1.2 V with icp = 0, where the up current exceeds the down current by up to 16% with
   mismatch. The pump is matched and drawn next.

static_phase_mismatch, attempt 2
   The pump was redesigned for matching (100 µm² PMOS and 16 µm² NMOS units, steered legs,
   wider amplifier pairs; see Detector and pump) and drawn. On the schematic the 20 samples gave
   at most 81.5 ps. On the extracted pump, with the bench feeding the bias pins from sources, tt
   gives 31.4 ps without mismatch (run lead.pump_tt3), and 19 of the 20 samples give 36.1 to
   140.9 ps while sample 3 gives 160.0 ps, at vctrl = 1.2 V and icp = 0 (run lead.pump_mc). The
   remaining spread is the detector's minimum-size devices (about 65 ps of up and down timing
   skew in one sample with the pump's mismatch turned off) and the 1.2 V case after the step of
   vctrl, which the extracted pump makes more sensitive than the schematic.
   With the net charge integrated by the circuit (see the note on integ() above) the 20
   samples give 20.7 to 132.5 ps and 28.4 ps without mismatch (run lead.pump_mc3, extracted
   pump, tt), so the row is met. Most of the 160 ps of attempt 2 was the integration error at
   vctrl = 1.2 V.

Whole run
---------

Pump samples starved in a whole run
   In the first whole run with every bench but the loop at a lower priority, two of the 20
   mismatch samples of the pump bench started beside the three loop runs, got almost no
   processor time and passed their 15-minute time-out, so static_phase_mismatch had no value.
   The pump bench's time-out is now 40 minutes, which covers the loop runs' 20 minutes.

Whole run over the hour
   The whole CI run of commit b61be88 took 63 minutes: the spec group of signoff/pll.toml 54
   minutes (loop 22 to 26 min a corner, 23 pump runs of about 5 min of CPU each, the spur bench
   about 8 min of CPU a corner), the faults 9.3 minutes, with signoff/pump.toml beside it. The
   pump bench's settling before the first case went from 24 to 12 cycles (the 0.1 mV check on
   ib_cp still gates it), about 13 min of CPU; a whole run with it was not made. With 12 cycles the pump bench gave 50.8 ps at tt,
   45.7 ps at ss_hot and 34.7 ps at ff_cold (runs lead.pump_tt4, lead.pump_ss_hot,
   lead.pump_ff_cold, extracted pump), against 31.4, 59.8 and 38.1 ps in the CI run, with
   ib_cp still within the check at every corner. The whole CI run of that commit (7f64b9d) took
   62 minutes. The benches were then made faster at their causes (the notes on the divider's
   periods, the model's Newton iterations and the pump bench's integrator), and the whole run
   of commit e055aaa took 55.5 minutes: the spec group 48.5 minutes, with the loop at ff_cold
   its longest run at 32.8 minutes, and the faults 6.7 minutes.

Bench time
----------

These notes come from making the whole run fit 200 CPU-minutes. CPU figures are ngspice runs
on a machine that was running other simulations too, so they vary by 15 to 40%.

Whole core in the bias settling run
   The loop bench's first settling of the bias cell ran the whole core without oscillator for
   150 cycles, 2.3 CPU-minutes at tt (run lead.loop_tt1), because from its operating point the
   switched-capacitor servo and the pump's 11 pF on ib_cp take 2.4 to 2.8 µs to settle. The
   servo does not depend on what ib_cp drives, so the bench now settles the bias cell and nocg
   alone (0.4 CPU-minutes) and the loop runs start from its nodes, with their operating point
   giving ib_cp.

Stand-in edges at the default truncation error
   With the oscillator and divider stand-in and the default trtol, the reference edges of the
   settling run wandered by up to 190 ps and fb_clk's by up to 320 ps from period to period
   (runs lead.proto j_def, tt), because the truncation error of femtofarad nodes stays under
   chgtol and the steps crossed whole edges. A 10 pF node on the stand-in's output did not
   help. At trtol = 1 both wander by 2 ps, at 2.3 times the time points.

XSPICE oscillator as the stand-in
   The square code model placed its edges well but any 'A' device sets trtol to 1 for the
   whole run, which then took 2.3 times as long as the behavioural source, and at a 100 ps
   step limit it stopped with a time step too small (runs lead.proto q_*). The stand-in is a
   behavioural phase integrator.

Detector latch flipped by a long step
   With a 2 ns step limit in the settling run, the detector's feedback latch flipped 6 ns after
   the detector was enabled, with no edge on its inputs, and the loop started with a 5 ns down
   pulse (run lead.loop_tt2). With 1 ns or 0.25 ns it switched on fb_clk as it should. The
   settling runs use 0.5 ns.

Detector enabled before the divider's first edge
   The transistor run enabled the detector 17.7 ns after the ring started, before the divider's
   first output edge at 19.0 ns, which the detector took as a feedback edge (run lead.loop_tt3).
   The first period after the divider starts can also be short (10 ns there). The step now goes
   to the first feedback edge after two periods, and the bench fails if the edge before it falls
   after the enable.

Relaxing vint in the loop-level pump bench
   The preset left vint at vctrl, and a free vint then took tens of cycles to reach its offset
   of 10 to 50 µV, still moving 1 to 4 µV a cycle after 40 relax cycles (run h_pump/e/O40_tt).
   The held vctrl source took that charge in the measured cycles, which moved the zeros by up
   to 34 ps (ff_cold, vctrl = 0.6 V, icp = 0: -15.2 ps in run h_pump/old_ff_cold against
   18.8 ps in run h_pump/new_ff_cold) and by 5 to 9 ps at vctrl = 1.2 V, icp = 0 in every run.
   With C·Δvint added back, the old runs agree with the new bench within 3.7 ps at tt, ss_hot,
   ff_cold and samples 1 to 4. vint is now held at vctrl by its own source, and the integrator
   sums both sources.

Time of the loop-level pump bench
   A run took 150 to 210 s of CPU for 90 cycles. With vint held, the charge comes within
   0.015 fC of its settled value by the fourth cycle after a vctrl step and the third after a
   code change, and the operating point starts ib_cp settled (it moved 0.001 mV at most). The
   bench now does 38 cycles, vctrl outermost, with a 2-cycle lead-in that is rerun with 30 if
   the ib_cp check fails, the 40 ps grid on the measured cycle only, 1 ns steps elsewhere, KLU
   and a 20 ps skew run, about 50 s of CPU. An 80 ps grid (3.5 ps), no grid over the reset
   (3.6 ps), a pulse window of -0.35 to 1.0 ns (12 ps) and 2 step plus 1 code cycles (1.3 ps)
   moved the zeros and were dropped (runs h_pump/e/E_tt, F_tt, H_tt, G_tt).

Time of the pump cell bench
   KLU, 1 ns steps between pulses and 2 warm-up cycles took a tt run from 88.6 to 60.1 s of
   CPU, with the zeros moving 0.4 ps at tt, 0.9 ps at ss_hot and 1.2 ps at ff_cold.

Oscillator start from spread phases
   Starting the ring with its phases at 2/3, 1/2 and 1/3 of vdd removed the start-up kick on vbp,
   but the plates of switched-out band capacitors float and keep their starting charge, which
   moved the frequency by up to 0.5% (runs h_osc/exp ic_c, ic_d, ic_e). Charging them by a 0.91
   coupling model fixed that at 27 and -40 °C, but at 125 °C points still read 0.2 to 0.37% low
   (run h_osc/vco_tt1). The ring still starts with every phase low, and an oscillator run now
   runs every level of one band in one ngspice process, with vctrl changed by alter.

Oscillator frequency on clk_out
   At 400 MHz the 60 ps edges of clk_out scattered its periods by 0.26%, against 0.01% on the
   ring phase ph0, so oscillator runs read the frequency on ph0 and the duty cycle on clk_out.
   ngspice's bypass option saved 13% but moved the frequency by +0.15%, so it is not used.

Pulse sources in the divider and gate benches
   Pulse and PWL sources put time points at both corners of every ramp, 90 points a cycle in
   the divider bench and 34,188 instead of about 19,900 in the gate sweep. Behavioural sources
   with the same waveforms replaced them. A wrdata file name with a comma fails with "no such
   vector", and the op command ignores .ic, so the ring settles at its balanced point there.

Divider counted from its second period
   To save time the divider bench counted from the first fb_clk rise after its start, which
   held at tt and ss_hot. In the CI run of commit 76a1b49 N = 16 counted 8, 8 and then 16 at
   ff_cold, 125 °C, at both input frequencies, so divider_count read 8. The divider starts from
   its operating point in a state that divides by 8 for two periods. Counting now starts at the
   third rise again, as before, and every case counts N at ff_cold (run lead.div_ff), at about
   3 CPU-minutes a run instead of 2.

CPU of single bench runs on a loaded machine
   The divider bench with KLU took 168.8 and 210.2 s at the two temperature ends against 191.3
   and 167.0 s without (runs h_cpu/divider_tt_before and h_cpu/divider_tt), while the same deck
   run back to back took 55.9 and 57.7 s against 71.0 and 73.5 s (scratch runs
   h_cpu/divider_klu). The CPU seconds of one run moved by up to 30% with the machine's load,
   so savings are now taken from old and new runs made back to back (runs h_cpu/ab). The
   oscillator runs, the divider, gate, characterisation, spur and noise transients now use KLU;
   .noise runs stay on the sparse solver.

Loop agreement rows
-------------------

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

loop_gain_agreement on the drawn pump
   With the schematic pump the loop gains fitted to the model's and the transistors' step
   responses differed by 19.4% at tt. On the drawn pump the extraction adds 114 fF from vctrl to
   vint, which the reset treats as part of C_prop (1.03 pF in the model's characterisation), and
   raises C_par from 545 to 628 fF, so the loop's damping fell and it settles more slowly
   (lock_typical 100.8 ps against 55.8 ps before). With 20-cycle oscillator runs the difference
   was 20.24% at tt (run lead.loop_tt2); with the 12-cycle runs now used it is 19.6% (run
   lead.loop_tt3), with model_agreement at 10.0% in both. The whole CI run of commit b61be88
   gave 19.6% at tt, 14.2% at ss_hot and 32.6% at ff_cold (band 0, icp 0), against 15.7% at
   ff_cold on the schematic pump, while model_agreement stayed at 12.2% there. The model still
   lacks the first kick's charge deficit (model_kick in ``signoff/pending``), and the row stands
   in ``signoff/pending``. Drawing C_prop smaller by the coupling would restore the damping, but
   bandwidth_high at ff_cold had almost no margin with the old total, so it waits for a run of
   the model bench at every corner.

Capacitance on vctrl as a pulse sees it
   The small-signal run reads C_par at 100 kHz as 582, 628 and 672 fF at ff_cold, tt and ss_hot
   (extracted pump). One 1 ns pump pulse against a run without it holds a step on vctrl that
   still creeps up for 2.5 ns at ff_cold and 4 ns at tt, and its mean over the hold gives 667,
   736 and 842 fF (runs h_model/new_loop_ff, new_loop_tt and new_loop_ss). The amplifier's input
   pair and about 42 fF of wiring to vbuf and b1 follow vctrl at 100 kHz but lag a pulse, so
   the model's proportional step was 5 to 8% too large and its damping 0.75 against 0.64 at tt.
   The filter model, the loop figures and the noise bench's loop now use c_par_hold from this
   kick run. The settling run's damping now differs by 4.7 to 9.5% and loop_gain_agreement
   reads 10.5, 5.7 and 4.1% at tt, ss_hot and ff_cold (was 16.5, 7.8 and 17.2%).

Charge of a pump pulse against the lag
   Probes on the pump's output switches (scratch deck, tt, icp 3, extracted pump) gave a net
   charge of 1.18 times I_up times the lag at 0.3 ns and 0.82 times at 1 ns. A sweep at icp 1
   gave 1.3 times at 0.3 ns and 0.78 times at 1.5 ns. The detector's reset width changes with
   which input comes later, and each switch turns on with a spike of about 1.7 times its
   current. The first correction of the loop bench's transistor run is therefore 93.5 ps
   against the model's 131.8 ps at tt (run h_model/new_loop_tt), and fits over cycles 10 to 100
   of the settling run give the transistors 5% (tt) and 14% (ss_hot) more loop gain than the
   model. The model does not carry this yet (model_kick in ``signoff/pending``).

Reset pedestal in a disturbed start
   A first kick deck began with a 20 ns up pulse. Four cycles later a 1.25 ns kick left vctrl
   1.2 mV below vint after the next reset (-15% of the held step). Decks started in lock, each
   kick taken against a run without it, gave -0.2% to +8% at ff_cold and tt, so the first
   figure came from the still-settling amplifier. The kick run starts in lock and subtracts a
   run without the kick. The pedestal is printed and not modelled.

Start offset of the loop bench's transistor run
   The transistor run read +819 ppm from its clk_vco periods before release at ff_cold, while
   the free run at the same vint read -112 ppm (run h_model/base_loop_ff). Over whole divider
   cycles the two read +720 to +870 and -260 to -450 ppm, so the difference is real. vctrl
   sits 1 to 3 mV above vint after each reset by an amount that differs from run to run, and a
   second run from the same start read -400 ppm (run h_model/new_loop_ff). After the release
   the transistors followed the model best when it started between 0 and 300 ppm (step
   difference 4.6% at 0 ppm, 9.8% at +819 ppm), and the short fit's damping moved from 0.73 to
   0.66 over that range. The model now starts from the free run's frequency over whole divider
   cycles, and model_agreement at ff_cold went from 9.78% to 5.52%.

Oscillator creep in the transistor run
   The free-running core's frequency still rises by about 1 ppm/ns at tt and 2 to 3 ppm/ns at
   ss_hot when the transistor run is released (runs h_model/new_loop_tt and new_loop_ss), which
   the model's step response, started at one frequency, does not have. In a sampled loop with
   the model's fit, a creep of 1.25 ppm/ns lowers the damping of the 16-cycle fit from 0.691 to
   0.633. With the pulse charge above it left the transistor run's damping at tt 20.7% below
   the model's (0.573 against 0.691), over the 20% of loop_damping_agreement. With the vccs at
   twice the ring's current, whose larger input device adds about 78 fF on vctrl to both sides,
   the CI run of commit f0d59b3 reads 18.1%, 8.8% and 9.5% at tt, ss_hot and ff_cold, so the
   row is met at every corner with little margin at tt.

Oscillator creep after the transistor run's release
   With the vccs at twice the ring's current, free runs of the whole core with vint held for
   500 ns (scratch runs h_damp/creep_tt, creep_ss and creep_ff, schematic with extracted pump)
   show the floating plates of the switched-out band units settled within 40 ns, before the
   release at 53 to 68 ns. After 60 ns the frequency moves by -0.16 ppm/ns at tt and -0.25 ppm/ns
   at ss_hot, and at ff_cold it only follows vctrl's reset offset. The earlier vccs still rose by
   660 to 4100 ppm between the first two divider cycles after 20 ns. In a sampled loop with the
   model's fit, the creep that remains moves the 16-cycle damping by less than 0.012, so the
   bench was left as it is.

Static phase error in the short transistor fit
   After the vccs change the transistor run still reads a damping of 0.551 against the model's
   0.651 at tt, 18.1% (run h_damp/base_tt, extracted pump). The transistors lock at -58 to
   -79 ps of static phase error in the settling runs, while the model locks within 3 ps of
   zero. The 16-cycle fit has no offset term, so it reads the approach to that lock point as
   overshoot. Measured from each side's own lock point, the damping difference falls to 8.5% at
   tt, 2.8% at ss_hot and 0.1% at ff_cold (runs h_damp/base_tt, base_ss and base_ff, refitted
   offline), and the gain difference at tt rises from 9.4 to 14.1%. The bench still fits both
   sides from zero, as the row was defined; the static offset belongs with the pump's pulse
   charge (model_kick in ``signoff/pending``).

vco bench past its time-out
   In the CI run of commit f0d59b3 the vco bench at ff_cold, -40 C had not finished after its
   10 minutes, with eleven ngspice processes on the machine's 8 cores, and the run ended in
   SIGNOFF FAIL. Its 125 C run took 9.6 minutes of wall time for 6.8 of CPU. The time-outs of the
   vco, divider and loop benches are now 20, 12 and 60 minutes, twice or more their wall time
   under that load.

Noise budget
------------

Divider edge outside the switching-path run
   At ss_hot and ff_cold the first runs of the extended noise bench (n_ss1, n_ff1) stopped with
   "xcell1.mod_out has no rise edge after 1.2000e-08 s". The 2/3 chain starts at a phase set by
   its operating point, and the 15 ns record was shorter than the 20 ns output period at N = 16,
   so the first rise of mod_out could fall after it. The record now runs from 5 to 30 ns and the
   edge is taken after 8 ns, which always leaves a whole output period.

Switching-path run over its CPU share
   The first run of the switching paths, with the extracted pump as the detector's load, a 5 ps
   step limit and three reference cycles, took 63 s of CPU at tt, most of the 0.7 minute allowed
   for every new noise run. Taking the second reference edge instead of the third changed no
   crossing, and a 25 ps limit brought the run to 13 s. The slews read at the crossings moved by
   up to 19% on the fastest edges (clk, 34.5 to 27.9 V/ns), which carry the least noise (scratch
   runs at tt, schematic with extracted pump).

Bias servo in .noise
   With phi1 and phi2 held, the bias servo has no DC path from hold. gate_filt went to 1.8 V and
   ib_cp rose from 0.63 to 1.24 V, so the pump's units were off (scratch run, schematic, tt). A
   resistor from hold to ground now stands in for the switched capacitor in the pump's .noise
   runs, fitted so that gate_filt matches the running servo. It comes out at 201 kΩ at tt against
   1/(C_ref f_ref) = 200 kΩ, and its 4kT/R equals the noise of the capacitor's two kT/C samples a
   cycle.

Stand-in fit on the whole pump
   Fitting that resistor with the extracted pump in the deck took 13.5 s of CPU for 25 operating
   points. The bias cell with the characterisation's diode loads gives the same resistance (201.3
   against 200.4 kΩ at tt) with 17 points in under a second, so the fit uses it.

Noise bench importing itself
   benches/noise.py and tools/noise.py share a module name, and the bench put its own folder
   first on the path. It reached tools/noise.py only because benches/loop.py, imported first,
   puts tools ahead again. The bench now puts tools first itself.

Pump noise above its hand estimate
   With every source in the budget the pump gives 1.64 ps at tt, 1.98 ps at ss_hot and 1.44 ps at
   ff_cold (runs n_tt2, n_ss2, n_ff2, extracted pump), against a hand estimate of 0.5 ps, and
   jitter_typical reads 11.11 ps at tt. With both switches on, 48% of the pump's current noise at
   100 kHz comes from the sink's two reference units (xmrn1, xmrn2) and 23% from the two source
   units that feed them (xmcp1, xmcp2). Their noise reaches vctrl through the ratio of five output
   units to two at icp = 1, 6.25 times in power. The noise of ib_cp and of the source-side
   reference unit cancels while up and dn are both on. Not fixed yet: more reference units, or a
   filter on vbn, would lower it.
