Design review
=============

The plan was reviewed before any circuit was drawn, by reading and by calculation from the
kit's model files, without simulation. A second reading of the plan and the specification
added cases C1 to C6, and a review of the first whole loop on transistors added L1 to L5.
Each finding is listed with the case that showed it, its severity, the answer in the design and
the test or run that covers it. "Exists" names a bench that runs in CI.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Answer in the design
     - Covered by
   * - R1
     - The gain trim sees only K_VCO/N. With a resistor-based pump current, the MIM (±11%)
       and res_high_po (±14%) corners move I_CP·R_eq to 0.74 at ss_hot and 1.36 at ff_cold,
       so the bandwidth leaves 1 to 2 MHz.
     - high
     - The pump's unit current comes from a switched-capacitor reference in ``bias``
       (I_u = V_ref·C_ref·f_ref, C_ref a MIM replica of C_prop's unit), so I_CP·R_eq is a
       capacitor ratio and a tap ratio. Codes span 11.4 to 31.4 µA, nominal icp = 3.
     - Exists: the model bench measures I_CP per code, C_prop, C_par and C_int on the
       transistor blocks at each corner (tools/characterise.py), trims icp at every N and
       judges bandwidth_low, bandwidth_high and phase_margin there.
   * - R2
     - Flicker noise of nfet_01v8 starving devices alone gives about 15 ps of jitter at tt.
     - high
     - Every NMOS that sets a current in ring, vccs and bias is nfet_01v8_lvt, and PMOS
       mirrors there have 100 µm² of gate or more.
     - Exists: noise bench at every corner (rows jitter and jitter_typical), which prints the
       jitter and flicker share of the largest device contributors, and tests/test_noise.py,
       which checks the integrator on 1/f² and 1/f³ lines against their closed forms.
   * - R3
     - Calibration accepts a target only inside a band's 0.75 to 1.05 V window, while the
       range rows look at 0.6 and 1.2 V, so N = 12 can fail calibration at ff_cold while
       the range row passes.
     - high
     - Bands are sized against the calibration window. The vco bench prints f_cal_low_mhz,
       f_cal_high_mhz and cal_overlap_pct, and the project rows cal_low, cal_high and
       cal_overlap hold them at every corner and both temperature ends (see C1).
     - Exists: vco bench; the model bench calibrates from reset at every N and corner with
       the controller and counts a cal_fail as a lock loss.
   * - R4
     - With rst ending 0.3 ns before the lock point, a feedback lead of more than 0.3 ns puts
       down charge inside the reset and loses the proportional path.
     - medium
     - ``nocg`` delays ref_pfd by about 2.0 ns and ends rst 1.0 ns or more before it at every
       corner. C_prop is 1.45 pF for the shorter hold. The loop bench steps by a 1.25 ns lag.
     - Exists: loop bench at every corner (lock_step, lock_corners); the model carries rst
       and ref_pfd timing measured at the corner. ``make lead-step`` runs the loop bench at
       tt from a 1.25 ns lead, outside CI, recorded in doc/crossings.rst.
   * - R5
     - An NMOS-input unity-gain amplifier stops tracking below about 0.8 V at ff -40 °C, so the
       idle nodes of the pump dump charge and add 150 to 300 ps of static phase error.
     - medium
     - The pump's amplifier has complementary inputs and tracks 0.45 to 1.35 V at 1.71 V and
       both temperature ends.
     - Exists: pump bench at vctrl 0.6, 0.9 and 1.2 V, icp 0 and 7, with 20 mismatch samples,
       and the pump cell bench of signoff/pump.toml (pump_static_phase), both on the extracted
       pump at every corner.
   * - R6
     - Benches share no results, so a deck of detector, pump and filter alone cannot give the
       reference spur, which needs K_VCO.
     - medium
     - The spur bench is a command bench that measures K_VCO on vccs and ring itself.
     - Exists: spur bench, which finds the lock point by the controller's rules on oscillator
       runs and prints kvco_mhz_per_v (project row kvco) beside spur_dbc (reference_spur), on
       the extracted pump at every corner.
   * - R7
     - Leakage on vctrl and vint is held on C_prop for most of the period. 3 nA breaks -35 dBc,
       and junction leakage grows about 1.5e4 times from 25 to 125 °C.
     - medium
     - Net leakage budget of 0.5 nA at 125 °C. The off switches of ``vset`` and ``cint`` have
       a follower of vint on their far side, so they see vint on both sides.
     - Exists: spur bench printing leakage_na at every corner (project row leakage, 0.5 nA),
       with vctrl and vint held at the lock voltage, the pump idle and the reset open.
   * - R8
     - Loss of lock at two counts in 64 misses real unlocks, a change of N keeps the old band
       and icp, and setting cint_sel can step vint.
     - medium
     - Any count difference is loss of lock, writes to N, band, icp and cint_sel restart from
       precharge, and the idle C_int segment is held at vint inside ``cint``.
     - Exists: the lock detector flags any count difference in a 64-cycle window; the logic
       bench writes N, band, icp, kv and cint_sel in lock and checks the restart with the
       output gated, and ramps with vctrl clamped until lock is lost; the model bench ramps
       temperature at every N.
   * - R9
     - out_en and bypass change 0.2 to 1.0 ns after a ref_clk edge, at any point of the
       oscillator cycle, so clk_out can show a runt.
     - medium
     - ``obuf`` latches each enable on its own clock and opens a path only after the other is
       closed (see C2).
     - Exists: gate bench at every corner (project rows gate_min_pulse and bypass), which
       sweeps the out_en and bypass edges over the oscillator period, and the logic bench,
       which asserts that out_en is low in every calibration state.
   * - R10
     - The loop bench planned 35 minutes of CPU, over the 30-minute run limit.
     - medium
     - The loop bench measures only what its figures need and has minutes = 45.
     - Exists: CI prints each bench's wall time, and the noise bench kicks only the ring's
       phase and starving-device nodes, 39 kicks in one transient.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Answer in the design
     - Covered by
   * - C1
     - At -25% spread, band 7 gives about 750 MHz at 1.05 V and 809 MHz at 1.2 V. The range
       row passes, but N = 16 falls above the calibration window, so the controller sets
       cal_fail and the part loses its top frequency on slow silicon.
     - high
     - Project rows cal_low (f_cal_low_mhz 600 or less) and cal_high (f_cal_high_mhz 800 or
       more) and cal_overlap (3% or more) at every corner and both temperature ends.
     - Exists: vco bench.
   * - C2
     - Each enable is latched only by its own clock, and nothing makes one path wait for the
       other, so leaving bypass while ref_clk is high can leave a 0.1 ns low pulse on clk_out.
     - medium
     - In ``obuf`` a path opens only after the other path's own latch has closed it.
     - Exists: gate bench, which runs the oscillator at 16.1 times ref_clk so that the phase
       between them walks over a whole period, and measures every high and low pulse on
       clk_out; the fault tests/faults/circuit_obuf_gate_clock.patch is caught by it.
   * - C3
     - The model agreement row (20% of the step) accepts a transistor loop gain 1.5 times the
       model's, which puts the real bandwidth above 2 MHz while the model reports 1.5 MHz.
     - medium
     - The loop bench fits the loop gain (equation-error least squares, tools/stepfit.py) to
       the transistors' and the model's responses to the same step, and the project row
       loop_gain_agreement requires the two within 20%, beside model_agreement.
     - Exists: loop bench at every corner; unit tests of the fit in tests/test_stepfit.py.
   * - C4
     - Ramps at N = 12 and 16 can start near band centres while N = 14 starts half a step
       away. With K_VCO at 0.64 of nominal and vdda at 1.71 V, vctrl can reach 0.57 V.
     - medium
     - Ramps run at every N, from each temperature end, at the nominal oscillator and at half
       a band step either side of the search voltage; the corners hold both supply ends.
     - Exists: model bench (ramp_band_changes, ramp_lock_losses, ramp_control_margin).
   * - C5
     - It was undefined whether out_en also gates the bypass clock, so a failed calibration
       could leave a user of bypass with no clock.
     - medium
     - out_en gates only the oscillator path, and bypass passes ref_clk whatever out_en is.
     - Exists: logic bench, bypass after reset, during recalibration and with cal_fail set
       (ref_clk on clk_out each time, model obuf), and the gate bench on transistors, with
       the ring running and stopped (project row bypass).
   * - C6
     - kv was missing from the writes that restart the sequence, so a kv write in lock keeps
       the old gain trim.
     - medium
     - A kv or cint_sel write drops out_en and restarts from precharge; the register block
       passes the new code to the analog only while out_en is low.
     - Exists: logic bench with kv and cint_sel written in lock.

Review of the first whole loop
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Answer in the design
     - Covered by
   * - L1
     - At a fixed band and vctrl the oscillator at ff_cold runs 2.08 times as fast as at
       ss_hot, three quarters of it from the resistor and MIM corners, so band 0 at 0.75 V
       stays above 600 MHz at ff_cold and the top band steps leave 1.67% of window overlap.
     - high
     - The spread is absorbed by the band rather than cancelled: the window widened to 7/18
       to 11/18 of vdda and seven thermometer units a stage with near-equal steps (see M2 and
       M3). The switched-capacitor ring current (attempt 3 in doc/failures.rst) was not needed.
       The 3-bit band is kept.
     - Exists: vco bench rows cal_low, cal_high, cal_overlap at both temperature ends of every
       corner; model bench calibrating at every N.
   * - L2
     - The first loop's proportional path acted as about 0.62 of the plan's, which the review
       put down to about 0.9 pF on vctrl.
     - high
     - Measured: 415 fF on vctrl at tt, and a reset that left up to 13.7% of the C_prop
       voltage. The reset gate now settles (0.74% at tt), C_prop is sized against the
       measured C_par, and the model carries C_par and C_prop measured at the corner.
     - Exists: model bench bandwidth and phase-margin rows at every corner and N; loop bench
       loop_gain_agreement.
   * - L3
     - No bench divided at N = 12 to 15 or at calibration frequencies.
     - medium
     - Divider bench at every N at 0.5 and 1.5 GHz; the swallow stage was widened after it
       miscounted at ss_hot, -40 °C.
     - Exists: divider_count at every corner and temperature end; cal_fmax in the model bench.
   * - L4
     - Static phase error of 183.6 ps in 2 of 20 mismatch samples at tt.
     - high
     - Unit sources of 100 µm² (20/5 µm) and sinks of 16 µm², switched legs that keep
       running and are steered to the output or to vbuf, wider amplifier pairs, and in the
       layout no switching line or xdn beside the up switch node (xup). A replica loop was
       not used, because output resistance accounts for about 1 ps (doc/failures.rst).
     - Exists: pump bench with 20 samples (static_phase_mismatch) and at every corner
       (static_phase) on the extracted pump, and pump_static_phase on the drawn pump alone in
       signoff/pump.toml.
   * - L5
     - The loop bench passed its 45-minute time-out at ff_cold in a whole run.
     - high
     - The loop bench takes its codes from the controller's rules on parallel oscillator runs,
       settles the core before the fast blocks start, and runs 60 reference cycles.
     - Exists: CI prints each bench's wall time, and the noise bench kicks only the ring's
       phase and starving-device nodes, 39 kicks in one transient.

Review of the release candidate
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Answer in the design
     - Covered by
   * - M1
     - The sign-off did not fit its machine. On a clean clone with 8 cores the whole run took
       130 minutes and timed out in the loop and model benches. Counted over every run
       (corners, temperature ends, samples, faults and both configurations) it needed about
       700 CPU-minutes, against CI's 120 minutes on a machine that may have 2 cores.
     - high
     - A budget of 200 CPU-minutes for the whole run. Every bench runs one simulation at a
       time, so signoff's count of one core a bench holds, and the two configurations run one
       after the other. The loop bench takes the specification's two-run form: a settling run
       with an oscillator and divider stand-in fitted at the corner, then the whole core on
       transistors from the lock point. The 60-cycle transistor run is ``make loop-full``.
       The C_prop fault reruns a short model bench.
     - Exists: ``make test`` prints each bench run's wall and CPU minutes, the total and the
       whole run's wall time (tools/bench_times.py, from the usage record that
       tools/timed.py writes into every run folder); the clean-clone CI run.
   * - M2
     - The calibration rows were read at 0.75 and 1.05 V while the controller counts at the
       ladder's taps, which follow vdda, so at ff_cold band 0 counted at 0.79 V (698 MHz)
       against the 662 MHz that cal_low showed.
     - high
     - The vco bench measures the taps through vset's own ladder at the corner (one operating
       point) and reads every band there. The model's oscillator table and the loop bench's
       codes use the same measured taps.
     - Exists: vco bench rows cal_low, cal_high and cal_overlap at both temperature ends of
       every corner; the model bench's calibration at every N.
   * - M3
     - 600 MHz could not be calibrated at ff_cold or at ff, 1.71 V, 125 °C with low passives,
       because the binary band set spanned 1.30 against the 1.33 needed, with steps of 9.5% at
       the bottom and 16% at the top.
     - high
     - The ladder has 18 units and taps at 7/18, 9/18 and 11/18 of vdda. The band code is
       decoded inside the ring into seven thermometer MIM units a stage (7.1 to 13.1 fF) on a
       31.5 fF fixed load, for steps of 12.6 to 14.5%. Band 0 at the low tap runs at
       559.7 MHz or less and band 7 at the high tap at 869 MHz or more at ss.
     - Exists: rows cal_low, cal_overlap and ramp_lock_losses at every corner; make crossings
       for the four crossing corners (doc/crossings.rst).
   * - M4
     - A wider window widens the trim's count span by 4/3 while TRIM_TARGET stayed 614, which
       would have dropped the loop gain to 0.70 of design at ss_hot. At ff_cold the trim sits
       at its floor, icp 0.
     - medium
     - TRIM_TARGET is 819, 614 scaled by the span. At ff_cold the floor code leaves the loop at
       1.39 to 1.82 MHz with cint_sel = 0 and 1.30 to 1.73 MHz with cint_sel = 1 over
       N = 12 to 16, inside the bandwidth rows, so the pump keeps its codes.
     - Exists: model bench rows bandwidth_low, bandwidth_high and phase_margin at every N and
       both cint_sel values; the kvco row's range in signoff/pll.toml follows the new span.
   * - M5
     - The model was better damped than the transistors: at ss_hot a fit of the transistor lock
       transient gave ζ = 0.60 against 0.73 for the model, and loop_gain_agreement read 32.6 to
       47.4% at ff_cold, while the bandwidth and phase-margin rows are judged on the model.
     - high
     - The characterisation adds a kick run: one 1 ns pump pulse from lock against the same
       run without it. The held step and the level after the reset give the charge and the
       capacitance on vctrl as a held pulse sees it (c_par_hold, 667 to 842 fF against 582 to
       672 fF at 100 kHz), because the pump amplifier's input pair lags a pulse. The filter
       model, the loop figures of the model bench and the noise bench's loop use it. The
       114 fF from vctrl to vint is reset with C_prop and is part of the measured C_prop. The
       loop bench starts the model from the free run's frequency over whole divider cycles.
       The pulse charge's dependence on the lag is not in the model yet (model_kick in
       signoff/pending).
     - Exists: loop bench rows loop_gain_agreement and loop_damping_agreement (ζ of both fits,
       poles mapped to the s-plane, the larger difference of the settling and transistor
       runs) at every corner; unit tests of the conversion in tests/test_stepfit.py.
   * - M6
     - The duty-restoring output buffer that the specification lists was not in the product,
       because its settling moved clk_out's rising edge, which the oscillator runs counted.
     - medium
     - The restorer moves only the fall of co, the oscillator-side clock ahead of the gate: a
       loop senses a replica of the gate's input stage driven by co, averages it over about
       2 ns and sets the pull-up of an added stage. co's rise waits for a fixed delayed copy.
       clk_out's rising edges move 0.014 ps and clk_vco's 0.002 ps while it settles, and the
       loop bench counts clk_vco.
     - Exists: duty bench (stretch row duty_cycle, 20 samples at tt); gate bench rows
       gate_min_pulse and bypass at every corner; model_agreement in the loop bench.
   * - M7
     - The C_int segment's 10 kΩ switch put a zero at 1.3 MHz inside the loop, so cint_sel = 1
       was not usable.
     - medium
     - The segment switch is an lvt transmission gate (12 and 48 µm) of 241 Ω or less at the
       corners and 384 Ω at ss, 1.71 V, -40 °C, a zero at 30 MHz or more. Its junctions keep
       the leakage row at 0.113 nA at ss_hot with either code.
     - Exists: model bench rows with cint_sel at 0 and at 1 (the worse is the row's figure,
       both printed); the spur bench's leakage with cint_sel at 0 and at 1.
   * - M8
     - The noise budget had the ring, the vccs and bias and C_prop kT/C, but not the pump, the
       reference path, the detector or the divider, so the phase-noise plot had no in-band
       floor. The vccs diodes' white noise made most of the 11.0 ps at tt, so jitter_typical
       was met by 0.02 ps.
     - medium
     - The noise bench adds the pump's devices at their on-state (.noise, white noise weighted
       by the on-time and slow noise by its square), the bias unit current into the pump, the
       nocg buffer, the detector and the first divider cell as edge timing noise from .noise at
       their crossings, and the crystal as an assumed profile of a typical 50 MHz crystal
       oscillator (stated in the datasheet). Each is printed and drawn. The vccs carries twice
       the ring's current from repeated fingers and resistor units, so its mirrors into the
       ring are 1x and 1.43x and its noise power per unit of ring current is half.
     - Exists: noise bench figures jitter_<source>_ps at every corner, rows jitter and
       jitter_typical on the whole budget, doc/plots/phase_noise.png; unit tests of each
       conversion in tests/test_noise.py.
   * - M9
     - The plan's spur rule was wrong by a factor of 1000 in charge: 1 nA over 20 ns gives
       about -100 dBc, so leakage cannot make the spur.
     - low
     - The spur bench splits the 50 MHz fundamental of vctrl by time window into the reset
       (pedestal), the pump pulses and the rest, and fails unless the three phasors add to the
       total. Most of it comes from the reset window, where vctrl dips for about 0.1 ns at the
       reset gate's edges because rsn and rsp switch 11 to 15 ps apart. The leakage row stays
       as it is.
     - Exists: spur bench figures spur_pedestal_uv, spur_pulse_uv and spur_rest_uv with their
       dBc beside spur_dbc at every corner; unit tests in tests/test_ripple.py.
