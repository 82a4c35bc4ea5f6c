* Behavioural stand-ins for loop debugging
* Each has the ports of the block it replaces, so the debugging deck can swap them one at a time.
* These are debugging aids with ideal sources and XSPICE gates; no signoff row uses them.

.model adc_std adc_bridge(in_low={vdd*0.4} in_high={vdd*0.6})
.model dac_std dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model sw_half sw(vt={vdd/2} vh=0 ron=200 roff=1e12)

.subckt nocg_b vdda vssa ref_clk ref_pfd rst rstb phi1 phi2
.model d_ref d_buffer(rise_delay=2n fall_delay=2n)
.model d_early d_buffer(rise_delay=0.1n fall_delay=0.1n)
.model d_late d_inverter(rise_delay=0.6n fall_delay=0.6n)
.model d_and2 d_and(rise_delay=10p fall_delay=10p)
.model d_nand2 d_nand(rise_delay=10p fall_delay=10p)
.model d_phase d_buffer(rise_delay=4n fall_delay=4n)
.model d_phaseb d_inverter(rise_delay=4.5n fall_delay=4.5n)
a_in [ref_clk] [r] adc_std
a_ref r rp d_ref
a_early r re d_early
a_late r rl d_late
a_rst [re rl] rs d_and2
a_rstb [re rl] rsb d_nand2
a_phi1 r p1 d_phase
a_phi2 r p2 d_phaseb
a_out [rp rs rsb p1 p2] [ref_pfd rst rstb phi1 phi2] dac_std
.ends nocg_b

.subckt pfd_b vdda vssa ref_pfd fb_clk en up upb dn dnb
.model d_flop d_dff(clk_delay=50p reset_delay=50p)
.model d_and2 d_and(rise_delay=300p fall_delay=10p)
.model d_or2 d_or(rise_delay=10p fall_delay=10p)
.model d_not d_inverter(rise_delay=10p fall_delay=10p)
a_in [ref_pfd fb_clk en vdda vssa] [r f e one zero] adc_std
a_up one r zero clear qu qub d_flop
a_dn one f zero clear qd qdb d_flop
a_both [qu qd] both d_and2
a_off e eb d_not
a_clear [both eb] clear d_or2
a_out [qu qub qd qdb] [up upb dn dnb] dac_std
.ends pfd_b

.subckt bias_b vdda vssa pd phi1 phi2 ib_cp ib_ugb ib_vccs
i_cp ib_cp vssa 2.86u
i_ugb ib_ugb vssa 10u
i_vccs ib_vccs vssa 10u
.ends bias_b

.subckt pump_b vdda vssa up upb dn dnb rst rstb icp0 icp1 icp2 ib_cp ib_ugb vctrl vint
b_pump vssa vctrl i = (4 + u(v(icp0)-{vdd/2}) + 2*u(v(icp1)-{vdd/2}) + 4*u(v(icp2)-{vdd/2}))
+ * 2.86u * (v(up) - v(dn)) / {vdd}
c_prop vctrl vint 1.45p
s_reset vctrl vint rst vssa sw_half
r_cp ib_cp vdda 100k
r_ugb ib_ugb vdda 100k
.ends pump_b

.subckt cint_b vdda vssa vint cint_sel
c_int vint vssa 36p
.ends cint_b

.subckt vset_b vdda vssa pre_en pre_sel0 pre_sel1 vctrl vint
v_tap tap vssa {vdd/2}
s_vctrl tap vctrl pre_en vssa sw_half
s_vint tap vint pre_en vssa sw_half
.ends vset_b

* Oscillator group (vccs, ring and obuf): a quadrature oscillator on two 1 pF nodes
.subckt vco_b vdda vssa vctrl kv0 kv1 ib_vccs pd band0 band1 band2 ref_clk out_en bypass clk_out clk_vco
+ f0=800e6 kvco=450e6 v0=0.9
b_x vssa x i = 1p * (-6.2832 * ({f0} + {kvco} * (v(vctrl) - {v0})) * v(y) + 2e9 * v(x) * (1 - v(x)*v(x) - v(y)*v(y)))
b_y vssa y i = 1p * (6.2832 * ({f0} + {kvco} * (v(vctrl) - {v0})) * v(x) + 2e9 * v(y) * (1 - v(x)*v(x) - v(y)*v(y)))
c_x x vssa 1p ic=1
c_y y vssa 1p ic=0
r_ib ib_vccs vdda 100k
b_vco clk_vco vssa v = {vdd/2} * (1 + tanh(20 * v(x)))
b_out clk_out vssa v = {vdd/2} * (1 + tanh(20 * v(x)))
.ends vco_b

* Divider group: fixed ratio
.subckt divider_b vdda vssa fin p0 p1 p2 p3 div_ext fb_clk ratio=16
.model d_div d_fdiv(div_factor={ratio} high_cycles={ratio/2} rise_delay=100p fall_delay=100p)
a_in [fin] [f] adc_std
a_div f d d_div
a_out [d] [fb_clk] dac_std
.ends divider_b
