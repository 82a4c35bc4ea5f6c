* Clock generator core
.subckt pll_core vdda vssa ref_clk pd cp_en pre_en pre_sel0 pre_sel1 band0 band1 band2
+ icp0 icp1 icp2 cint_sel kv0 kv1 p0 p1 p2 p3 div_ext out_en bypass
+ clk_out clk_vco fb_clk vctrl vint

* Reference side
xnocg vdda vssa ref_clk ref_pfd rst rstb phi1 phi2 nocg
xbias vdda vssa pd phi1 phi2 ib_cp ib_ugb ib_vccs bias

* Detector, pump and filter
xpfd vdda vssa ref_pfd fb_clk cp_en up upb dn dnb pfd
xpump vdda vssa up upb dn dnb rst rstb icp0 icp1 icp2 ib_cp ib_ugb vctrl vint pump
xcint vdda vssa vint cint_sel cint
xvset vdda vssa pre_en pre_sel0 pre_sel1 vctrl vint vset

* Oscillator
xvccs vdda vssa vctrl kv0 kv1 ib_vccs pd vbp vbn vccs
xring vdda vssa vbp vbn band0 band1 band2 ph0 ph1 ph2 ring
xobuf vdda vssa ph0 ph1 ph2 ref_clk out_en bypass clk_out clk_vco obuf

* Feedback divider
xdiv vdda vssa clk_vco p0 p1 p2 p3 div_ext fb_clk divider
.ends pll_core
