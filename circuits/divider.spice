* Programmable divider, four 2/3 cells
.subckt divider vdda vssa fin p0 p1 p2 p3 div_ext fb_clk

* 2/3 chain, the last cell always enabled
xcell1 vdda vssa fin p0 mod_in_1 fout_1 mod_out_1 dmc23
xcell2 vdda vssa fout_1 p1 mod_in_2 fout_2 mod_in_1 dmc23
xcell3 vdda vssa fout_2 p2 mod_in_3 fout_3 mod_in_2 dmc23
xcell4 vdda vssa fout_3 p3 vdda fout_4 mod_out_4 dmc23

* range extension and output
xctl vdda vssa mod_out_1 mod_in_2 mod_in_3 mod_out_4 div_ext fb_clk divctl
.ends divider
