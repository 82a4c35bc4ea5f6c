* Current-starved ring oscillator
.subckt ring vdda vssa vbp vbn band0 band1 band2 ph0 ph1 ph2

* Band bit inverters
xbp0 bandb0 band0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic
xbn0 bandb0 band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic
xbp1 bandb1 band1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic
xbn1 bandb1 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic
xbp2 bandb2 band2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic
xbn2 bandb2 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic

* Stage 0, ph2 to ph0
xps0 src_p0 vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=68 l=1.48 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 ; source, 2x the vbp diode, 100 um2 gate
xip0 ph0 ph2 src_p0 vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; lvt, minimum length, sized against xin for equal edges
xin0 ph0 ph2 src_n0 vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; lvt for speed
xns0 src_n0 vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; lvt sink, 2.9x the vbn diode, 3x minimum length
xcf0 ph0 vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 32 fF fixed load, sets band 7
xc00 ph0 cb00 sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82 ; 6.6 fF, band0 weight
xcs00 cb00 bandb0 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, Ron*C about 8 ps
xc01 ph0 cb01 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 ; 13.2 fF, band1 weight
xcs01 cb01 bandb1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch, Ron*C about 8 ps
xc02 ph0 cb02 sky130_fd_pr__cap_mim_m3_1 w=3.64 l=3.64 ; 26.5 fF, band2 weight
xcs02 cb02 bandb2 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; switch, Ron*C about 8 ps

* Stage 1, ph0 to ph1
xps1 src_p1 vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=68 l=1.48 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 ; source, 2x the vbp diode, 100 um2 gate
xip1 ph1 ph0 src_p1 vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; lvt, minimum length, sized against xin for equal edges
xin1 ph1 ph0 src_n1 vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; lvt for speed
xns1 src_n1 vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; lvt sink, 2.9x the vbn diode, 3x minimum length
xcf1 ph1 vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 32 fF fixed load, sets band 7
xc10 ph1 cb10 sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82 ; 6.6 fF, band0 weight
xcs10 cb10 bandb0 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, Ron*C about 8 ps
xc11 ph1 cb11 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 ; 13.2 fF, band1 weight
xcs11 cb11 bandb1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch, Ron*C about 8 ps
xc12 ph1 cb12 sky130_fd_pr__cap_mim_m3_1 w=3.64 l=3.64 ; 26.5 fF, band2 weight
xcs12 cb12 bandb2 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; switch, Ron*C about 8 ps

* Stage 2, ph1 to ph2
xps2 src_p2 vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=68 l=1.48 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 ; source, 2x the vbp diode, 100 um2 gate
xip2 ph2 ph1 src_p2 vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; lvt, minimum length, sized against xin for equal edges
xin2 ph2 ph1 src_n2 vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; lvt for speed
xns2 src_n2 vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; lvt sink, 2.9x the vbn diode, 3x minimum length
xcf2 ph2 vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 32 fF fixed load, sets band 7
xc20 ph2 cb20 sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82 ; 6.6 fF, band0 weight
xcs20 cb20 bandb0 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, Ron*C about 8 ps
xc21 ph2 cb21 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 ; 13.2 fF, band1 weight
xcs21 cb21 bandb1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch, Ron*C about 8 ps
xc22 ph2 cb22 sky130_fd_pr__cap_mim_m3_1 w=3.64 l=3.64 ; 26.5 fF, band2 weight
xcs22 cb22 bandb2 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; switch, Ron*C about 8 ps

* Wire loads
cw_ph0 ph0 vssa 4f
cw_ph1 ph1 vssa 4f
cw_ph2 ph2 vssa 4f
cw_vbp vbp vssa 5f
cw_vbn vbn vssa 5f
.ends ring
