* pll closed loop at N = 16 from a lag step
*
* Run it by hand in a loop bench run folder, which holds header.spice (corner models, .temp and
* vdd), cells.spice (leaf subcircuits), clkbuf_16.spice (output load cell) and state.spice
* (initial conditions), for example: ngspice -b ../../../../../benches/loop.spice
* The parameters below are a typical point. The bench sets its own values for each run.

.include header.spice
.include cells.spice
.include clkbuf_16.spice
.include ../circuits/divider.spice
.include ../circuits/pll_core.spice

* Codes and preset
.param band0 = 0 band1 = 0 band2 = 1
.param icp0 = 1 icp1 = 1 icp2 = 0
.param kv0 = 0 kv1 = 1 cint_sel = 0
.param v_preset = 0.9

* Timing: first crystal edge, preset release, detector enable and end of the run
.param ref_high_at_start = 0 t_ref = 5n
.param t_release = 1 t_enable = 1 t_stop = 200n
.csparam t_stop_run = {t_stop}

* Crystal oscillator output buffer
.subckt xtal_buffer vdd vss in out
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends xtal_buffer

* Supplies: the core alone on vdda, so its current is the IP's power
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
vc_band0 c_band0 0 {band0*vdd}
rc_band0 c_band0 band0 1k
vc_band1 c_band1 0 {band1*vdd}
rc_band1 c_band1 band1 1k
vc_band2 c_band2 0 {band2*vdd}
rc_band2 c_band2 band2 1k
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
vc_out_en c_out_en 0 {vdd}
rc_out_en c_out_en out_en 1k
vc_bypass c_bypass 0 0
rc_bypass c_bypass bypass 1k

* Divide by 16: all four cells with p = 0000 and div_ext = 1
vc_p0 c_p0 0 0
rc_p0 c_p0 p0 1k
vc_p1 c_p1 0 0
rc_p1 c_p1 p1 1k
vc_p2 c_p2 0 0
rc_p2 c_p2 p2 1k
vc_p3 c_p3 0 0
rc_p3 c_p3 p3 1k
vc_div_ext c_div_ext 0 {vdd}
rc_div_ext c_div_ext div_ext 1k

xcore vdda 0 ref_clk pd cp_en pre_en pre_sel0 pre_sel1 band0 band1 band2 icp0 icp1 icp2 cint_sel
+ kv0 kv1 p0 p1 p2 p3 div_ext out_en bypass clk_out clk_vco fb_clk vctrl vint pll_core

* Output load: one clkbuf_16 and 50 fF
xload clk_out 0 0 vbench vbench clk_load sky130_fd_sc_hd__clkbuf_16
cload clk_out 0 50f

* Preset hold on vint until t_release
* vint alone is held, so that vctrl meets vint at every reset and carries the reset gate's own
* offset before the loop closes, as it will after. The open switch leaks about a femtoampere.
vpreset preset 0 {v_preset}
vhold hold 0 pwl(0 1 {t_release} 1 {t_release+100p} 0)
s_hold_vint preset vint hold 0 sw_hold
.model sw_hold sw(vt=0.5 vh=0 ron=100 roff=1e15)

* Settled nodes, ring start and preset
.include state.spice

* KLU takes about a sixth less time than the default solver on this deck
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10p $&t_stop_run 0 25p
wrdata waves.txt v(ref_clk) v(xcore.ref_pfd) v(fb_clk) v(clk_vco) v(vctrl) v(vint) i(vdd_core)
quit
.endc
.end
