* Divider range extension and output
.subckt divctl vdda vssa mod1 mod2 mod3 mod4 div_ext fb_clk

* range extension, mod3 = mod4 or not div_ext
xext_invp mod4_b mod4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x min, a whole cycle of the third cell to settle
xext_invn mod4_b mod4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xext_pm mod3 mod4_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x min, drives the third cell
xext_pe mod3 div_ext vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x min, holds mod3 high while div_ext is low
xext_nm mod3 mod4_b ext_n0 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x min, series pair
xext_ne ext_n0 div_ext vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x min, series pair

* armed latch, set by mod1 and cleared while mod2 is low
xarm_pa arm_p0 mod1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; set input in series with the pair, 4x min
xarm_pb1 armed_b armed arm_p0 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 4x min, parallel pair
xarm_pb2 armed_b mod2 arm_p0 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 4x min, parallel pair
xarm_na armed_b mod1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; set input, 2x min for a fast edge
xarm_nb1 armed_b armed arm_n0 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x min, series pair
xarm_nb2 arm_n0 mod2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x min, series pair
xarm_invp armed armed_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; feedback only
xarm_invn armed armed_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* release = not (mod2 and not armed)
xrel_pm release mod2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x min
xrel_pa release armed_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x min
xrel_nm release mod2 rel_n0 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x min, series pair
xrel_na rel_n0 armed_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x min, series pair

* Output latch. fb_clk rises with mod1, which the first cell retimes to fin, and falls
* when the next mod2 rises, so it is low for about three input cycles.
xout_pa out_p0 mod1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; set input in series with the pair, 4x min
xout_pb1 out_b out_hold out_p0 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 4x min, parallel pair
xout_pb2 out_b release out_p0 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 4x min, parallel pair
xout_na out_b mod1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; set input, 2x min for a fast edge
xout_nb1 out_b out_hold out_n0 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x min, series pair
xout_nb2 out_n0 release vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x min, series pair
xhold_p out_hold out_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; feedback only
xhold_n out_hold out_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* output driver
xdrv_p fb_clk out_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; detector input and wire, about 10 fF
xdrv_n fb_clk out_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half the PMOS width for equal edges

* wire load
cw_mod1 mod1 vssa 3f
cw_mod2 mod2 vssa 3f
cw_mod3 mod3 vssa 2f
cw_mod4 mod4 vssa 3f
cw_div_ext div_ext vssa 2f
cw_fb_clk fb_clk vssa 2f
cw_mod4_b mod4_b vssa 1f
cw_armed armed vssa 1f
cw_armed_b armed_b vssa 1f
cw_release release vssa 1f
cw_out_b out_b vssa 1f
cw_out_hold out_hold vssa 1f
.ends divctl
