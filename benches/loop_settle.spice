* pll settling run at N = 16 with the oscillator and divider stand-in
*
* Run it by hand in a loop bench run folder, which holds header.spice (corner models, .temp and
* vdd), cells.spice (leaf subcircuits) and state.spice (initial conditions), for example:
* ngspice -b ../../../../../benches/loop_settle.spice
* The parameters below are a typical point. The bench sets its own values for each run, and for
* its bias settling run it sets the detector and the stand-in's release after the end.

.include header.spice
.include cells.spice
.include ../benches/loop_oscillator.spice

* Codes and preset
.param icp0 = 1 icp1 = 1 icp2 = 0
.param kv0 = 0 kv1 = 1 cint_sel = 0
.param v_preset = 0.9

* Timing: first crystal edge, preset release, detector enable and end of the run
.param ref_high_at_start = 0 t_ref = 5n
.param t_release = 1 t_enable = 1 t_stop = 200n
.csparam t_stop_run = {t_stop}

* Stand-in fit: frequency and slope at the preset, curvature, fb_clk duty and its starting phase
.param f_target = 800e6 f_preset = 800e6 gain = 600e6 curve = 0 duty = 0.5

* Core without ring, obuf and divider
.subckt pll_settle vdda vssa ref_clk pd cp_en pre_en pre_sel0 pre_sel1 icp0 icp1 icp2 cint_sel
+ kv0 kv1 fb_clk vctrl vint
xnocg vdda vssa ref_clk ref_pfd rst rstb phi1 phi2 nocg
xbias vdda vssa pd phi1 phi2 ib_cp ib_ugb ib_vccs bias
xpfd vdda vssa ref_pfd fb_clk cp_en up upb dn dnb pfd
xpump vdda vssa up upb dn dnb rst rstb icp0 icp1 icp2 ib_cp ib_ugb vctrl vint pump
xcint vdda vssa vint cint_sel cint
xvset vdda vssa pre_en pre_sel0 pre_sel1 vctrl vint vset
xvccs vdda vssa vctrl kv0 kv1 ib_vccs pd vbp vbn vccs
.ends pll_settle

* Crystal oscillator output buffer
.subckt xtal_buffer vdd vss in out
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends xtal_buffer

* Supplies
vdd_core vdda 0 {vdd}
vdd_bench vbench 0 {vdd}

* Reference: 50 MHz crystal through its buffer and 20 fF of wire
vref xtal 0 pulse({ref_high_at_start*vdd} {(1-ref_high_at_start)*vdd} {t_ref} 100p 100p 9.9n 20n)
xref vbench 0 xtal ref_clk xtal_buffer
cw_ref ref_clk 0 20f

* Controller outputs, each through 1 kohm
vc_pd c_pd 0 0
rc_pd c_pd pd 1k
vc_cp_en c_cp_en 0 pwl(0 0 {t_enable} 0 {t_enable+100p} {vdd})
rc_cp_en c_cp_en cp_en 1k
vc_pre_en c_pre_en 0 0
rc_pre_en c_pre_en pre_en 1k
vc_pre_sel0 c_pre_sel0 0 0
rc_pre_sel0 c_pre_sel0 pre_sel0 1k
vc_pre_sel1 c_pre_sel1 0 0
rc_pre_sel1 c_pre_sel1 pre_sel1 1k
vc_icp0 c_icp0 0 {icp0*vdd}
rc_icp0 c_icp0 icp0 1k
vc_icp1 c_icp1 0 {icp1*vdd}
rc_icp1 c_icp1 icp1 1k
vc_icp2 c_icp2 0 {icp2*vdd}
rc_icp2 c_icp2 icp2 1k
vc_cint_sel c_cint_sel 0 {cint_sel*vdd}
rc_cint_sel c_cint_sel cint_sel 1k
vc_kv0 c_kv0 0 {kv0*vdd}
rc_kv0 c_kv0 kv0 1k
vc_kv1 c_kv1 0 {kv1*vdd}
rc_kv1 c_kv1 kv1 1k

xcore vdda 0 ref_clk pd cp_en pre_en pre_sel0 pre_sel1 icp0 icp1 icp2 cint_sel kv0 kv1
+ fb_clk vctrl vint pll_settle

* Oscillator and divider stand-in
xstandin vctrl fb_clk loop_oscillator vdd={vdd} f_target={f_target} f_preset={f_preset} gain={gain}
+ curve={curve} v_preset={v_preset} t_release={t_release} duty={duty}

* Preset hold on vint until t_release, as in the transistor run
vpreset preset 0 {v_preset}
vhold hold 0 pwl(0 1 {t_release} 1 {t_release+100p} 0)
s_hold_vint preset vint hold 0 sw_hold
.model sw_hold sw(vt=0.5 vh=0 ron=100 roff=1e15)

* Settled nodes and the stand-in's starting phase
.include state.spice

* The step is set by the truncation error. At trtol = 1 it places the detector's input edges to a
* few picoseconds, where the default let the reference edges wander by up to 190 ps. The longest
* step is 0.5 ns, because after 2 ns steps through a quiet stretch the detector's feedback latch
* flipped by itself. KLU takes about a sixth less time than the default solver.
.options method=trap trtol=1 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 50p $&t_stop_run 0 500p
wrdata waves.txt v(ref_clk) v(xcore.ref_pfd) v(fb_clk) v(vctrl) v(vint) v(xcore.ib_cp)
quit
.endc
.end
