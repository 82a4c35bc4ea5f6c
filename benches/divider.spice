* Divider bench, N = 16 at 1.5 GHz

* Kit models and blocks
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/obuf.spice
.include ../circuits/dmc23.spice
.include ../circuits/divctl.spice
.include ../circuits/divider.spice
.temp 27
.param vdd=1.8

* Operating point
.param fin=1.5g divide=16
.param p0=0 p1=0 p2=0 p3=0 div_ext=1
.param settle_periods=1 measure_periods=2
.param stop={(settle_periods+measure_periods+0.25)*divide/fin}

* Supplies, the divider on its own source
vdd_div vdd_div 0 {vdd}
vdd_obuf vdd_obuf 0 {vdd}
vdd_bench vbench 0 {vdd}

* Ring phases 120 degrees apart, ring-like edges through 200 ohm into the ring's node load
* Each phase rises over a fifth of a cycle, stays high to half a cycle and falls over a fifth.
* Behavioural sources are used because they set no breakpoints: pulse sources would add about
* 40 steps a cycle at the corners of their edges.
.func cycle_part(t) {t*fin-floor(t*fin)}
.func phase(x) {x < 0.2 ? x/0.2 : (x < 0.5 ? 1 : (x < 0.7 ? 1-(x-0.5)/0.2 : 0))}
bsrc0 src0 0 v={vdd*phase(cycle_part(time))}
bsrc1 src1 0 v={time < 1/(3*fin) ? 0 : vdd*phase(cycle_part(time-1/(3*fin)))}
bsrc2 src2 0 v={time < 2/(3*fin) ? 0 : vdd*phase(cycle_part(time-2/(3*fin)))}
rsrc0 src0 ph0 200
rsrc1 src1 ph1 200
rsrc2 src2 ph2 200
cph0 ph0 0 30f
cph1 ph1 0 30f
cph2 ph2 0 30f

* Static controls through 1 kohm
vc_p0 c_p0 0 {p0*vdd}
vc_p1 c_p1 0 {p1*vdd}
vc_p2 c_p2 0 {p2*vdd}
vc_p3 c_p3 0 {p3*vdd}
vc_div_ext c_div_ext 0 {div_ext*vdd}
vc_out_en c_out_en 0 0
vc_bypass c_bypass 0 0
vc_ref_clk c_ref_clk 0 0
rc_p0 c_p0 p0 1k
rc_p1 c_p1 p1 1k
rc_p2 c_p2 p2 1k
rc_p3 c_p3 p3 1k
rc_div_ext c_div_ext div_ext 1k
rc_out_en c_out_en out_en 1k
rc_bypass c_bypass bypass 1k
rc_ref_clk c_ref_clk ref_clk 1k

* Output buffer drives the divider from its clk_vco driver
xobuf vdd_obuf 0 ph0 ph1 ph2 ref_clk out_en bypass clk_out clk_vco obuf
cout clk_out 0 50f
xdiv vdd_div 0 clk_vco p0 p1 p2 p3 div_ext fb_clk divider

* Detector input on fb_clk, the flip-flop's clock pair and its wire
xfbn fb_load fb_clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfbp fb_load fb_clk vbench vbench sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
cfb fb_clk 0 8f
cfb_load fb_load 0 2f

* Input cycles per fb_clk period, printed for a run by hand
.meas tran fb_period trig v(fb_clk) val={vdd/2} rise={settle_periods} targ v(fb_clk) val={vdd/2} rise={settle_periods+measure_periods}
.meas tran count param='fb_period*fin/measure_periods'

.options method=trap
.csparam tstep={0.02/fin}
.csparam tstop={stop}
.control
set num_threads=1
option klu
tran $&tstep $&tstop 0 $&tstep
set wr_singlescale
set wr_vecnames
wrdata divider.dat v(clk_vco) v(fb_clk) i(vdd_div)
quit
.endc
.end
