* Current-starved ring oscillator
.subckt ring vdda vssa vbp vbn band0 band1 band2 ph0 ph1 ph2

* Band decoder, sel<k> high for band k and below

* Decode sel0, band 0 only (nor3)
xdp0a d0a band2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic
xdp0b d0b band1 d0a vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic
xdp0c sel0 band0 d0b vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic
xdn0a sel0 band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic
xdn0b sel0 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic
xdn0c sel0 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic

* Decode sel1, bands 0 to 1 (nor2 of band1, band2)
xdp1a d1a band2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic
xdp1b sel1 band1 d1a vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic
xdn1a sel1 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic
xdn1b sel1 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic

* Decode sel2, bands 0 to 2 (aoi21)
xdp2a d2a band2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic
xdp2b sel2 band1 d2a vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic
xdp2c sel2 band0 d2a vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic
xdn2a sel2 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic
xdn2b sel2 band1 d2b vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic
xdn2c d2b band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic

* Decode sel3, bands 0 to 3 (inverter of band2)
xdp3 sel3 band2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic
xdn3 sel3 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic

* Decode sel4, bands 0 to 4 (oai21)
xdp4a sel4 band2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic
xdp4b d4a band1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic
xdp4c sel4 band0 d4a vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic
xdn4a sel4 band2 d4b vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic
xdn4b d4b band1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic
xdn4c d4b band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic

* Decode sel5, bands 0 to 5 (nand2 of band1, band2)
xdp5a sel5 band1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic
xdp5b sel5 band2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic
xdn5a sel5 band1 d5a vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic
xdn5b d5a band2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic

* Decode sel6, bands 0 to 6 (nand3)
xdp6a sel6 band0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic
xdp6b sel6 band1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic
xdp6c sel6 band2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic
xdn6a sel6 band0 d6a vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic
xdn6b d6a band1 d6b vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic
xdn6c d6b band2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic

* Band units. Going up one band switches out one unit, so unit k alone sets the step from
* band k to k + 1. On scratch decks (run h_ring/scratch/c3, schematic, ff_cold -40 C and
* ss_hot 125 C) the frequency followed (Cb + Cin)^-1.25, with Cb about 65 fF and Cin the units
* switched in. Unit k is therefore 65 fF x 0.109 x 1.109^(6 - k), which gives equal steps of
* about 13.7% and 69 fF in all. The capacitances include the kit's 0.15 um edge growth. Each
* switch has 1 um per 6.6 fF, so Ron*C stays near 8 ps as in the binary band.

* Stage 0, ph2 to ph0
xps0 src_p0 vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=68 l=1.48 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 ; source, 2x the vbp diode, 100 um2 gate
xip0 ph0 ph2 src_p0 vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; lvt, minimum length, sized against xin for equal edges
xin0 ph0 ph2 src_n0 vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; lvt for speed
xns0 src_n0 vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; lvt sink, 2.9x the vbn diode, 3x minimum length
xcf0 ph0 vssa sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82 ; 31.5 fF fixed load, sets band 7
xc00 ph0 cb00 sky130_fd_pr__cap_mim_m3_1 w=2.41 l=2.41 ; 13.1 fF, unit 0
xcs00 cb00 sel0 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.99 l=0.15 ad=0.577 as=0.577 pd=4.56 ps=4.56 ; switch
xc01 ph0 cb01 sky130_fd_pr__cap_mim_m3_1 w=2.28 l=2.28 ; 11.8 fF, unit 1
xcs01 cb01 sel1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; switch
xc02 ph0 cb02 sky130_fd_pr__cap_mim_m3_1 w=2.16 l=2.16 ; 10.7 fF, unit 2
xcs02 cb02 sel2 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.62 l=0.15 ad=0.47 as=0.47 pd=3.82 ps=3.82 ; switch
xc03 ph0 cb03 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 ; 9.7 fF, unit 3
xcs03 cb03 sel3 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.46 l=0.15 ad=0.423 as=0.423 pd=3.5 ps=3.5 ; switch
xc04 ph0 cb04 sky130_fd_pr__cap_mim_m3_1 w=1.93 l=1.93 ; 8.7 fF, unit 4
xcs04 cb04 sel4 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.32 l=0.15 ad=0.383 as=0.383 pd=3.22 ps=3.22 ; switch
xc05 ph0 cb05 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 ; 7.8 fF, unit 5
xcs05 cb05 sel5 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.19 l=0.15 ad=0.345 as=0.345 pd=2.96 ps=2.96 ; switch
xc06 ph0 cb06 sky130_fd_pr__cap_mim_m3_1 w=1.73 l=1.73 ; 7.1 fF, unit 6
xcs06 cb06 sel6 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.07 l=0.15 ad=0.31 as=0.31 pd=2.72 ps=2.72 ; switch

* Stage 1, ph0 to ph1
xps1 src_p1 vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=68 l=1.48 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 ; source, 2x the vbp diode, 100 um2 gate
xip1 ph1 ph0 src_p1 vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; lvt, minimum length, sized against xin for equal edges
xin1 ph1 ph0 src_n1 vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; lvt for speed
xns1 src_n1 vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; lvt sink, 2.9x the vbn diode, 3x minimum length
xcf1 ph1 vssa sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82 ; 31.5 fF fixed load, sets band 7
xc10 ph1 cb10 sky130_fd_pr__cap_mim_m3_1 w=2.41 l=2.41 ; 13.1 fF, unit 0
xcs10 cb10 sel0 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.99 l=0.15 ad=0.577 as=0.577 pd=4.56 ps=4.56 ; switch
xc11 ph1 cb11 sky130_fd_pr__cap_mim_m3_1 w=2.28 l=2.28 ; 11.8 fF, unit 1
xcs11 cb11 sel1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; switch
xc12 ph1 cb12 sky130_fd_pr__cap_mim_m3_1 w=2.16 l=2.16 ; 10.7 fF, unit 2
xcs12 cb12 sel2 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.62 l=0.15 ad=0.47 as=0.47 pd=3.82 ps=3.82 ; switch
xc13 ph1 cb13 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 ; 9.7 fF, unit 3
xcs13 cb13 sel3 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.46 l=0.15 ad=0.423 as=0.423 pd=3.5 ps=3.5 ; switch
xc14 ph1 cb14 sky130_fd_pr__cap_mim_m3_1 w=1.93 l=1.93 ; 8.7 fF, unit 4
xcs14 cb14 sel4 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.32 l=0.15 ad=0.383 as=0.383 pd=3.22 ps=3.22 ; switch
xc15 ph1 cb15 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 ; 7.8 fF, unit 5
xcs15 cb15 sel5 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.19 l=0.15 ad=0.345 as=0.345 pd=2.96 ps=2.96 ; switch
xc16 ph1 cb16 sky130_fd_pr__cap_mim_m3_1 w=1.73 l=1.73 ; 7.1 fF, unit 6
xcs16 cb16 sel6 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.07 l=0.15 ad=0.31 as=0.31 pd=2.72 ps=2.72 ; switch

* Stage 2, ph1 to ph2
xps2 src_p2 vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=68 l=1.48 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 ; source, 2x the vbp diode, 100 um2 gate
xip2 ph2 ph1 src_p2 vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; lvt, minimum length, sized against xin for equal edges
xin2 ph2 ph1 src_n2 vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; lvt for speed
xns2 src_n2 vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; lvt sink, 2.9x the vbn diode, 3x minimum length
xcf2 ph2 vssa sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82 ; 31.5 fF fixed load, sets band 7
xc20 ph2 cb20 sky130_fd_pr__cap_mim_m3_1 w=2.41 l=2.41 ; 13.1 fF, unit 0
xcs20 cb20 sel0 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.99 l=0.15 ad=0.577 as=0.577 pd=4.56 ps=4.56 ; switch
xc21 ph2 cb21 sky130_fd_pr__cap_mim_m3_1 w=2.28 l=2.28 ; 11.8 fF, unit 1
xcs21 cb21 sel1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; switch
xc22 ph2 cb22 sky130_fd_pr__cap_mim_m3_1 w=2.16 l=2.16 ; 10.7 fF, unit 2
xcs22 cb22 sel2 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.62 l=0.15 ad=0.47 as=0.47 pd=3.82 ps=3.82 ; switch
xc23 ph2 cb23 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 ; 9.7 fF, unit 3
xcs23 cb23 sel3 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.46 l=0.15 ad=0.423 as=0.423 pd=3.5 ps=3.5 ; switch
xc24 ph2 cb24 sky130_fd_pr__cap_mim_m3_1 w=1.93 l=1.93 ; 8.7 fF, unit 4
xcs24 cb24 sel4 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.32 l=0.15 ad=0.383 as=0.383 pd=3.22 ps=3.22 ; switch
xc25 ph2 cb25 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 ; 7.8 fF, unit 5
xcs25 cb25 sel5 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.19 l=0.15 ad=0.345 as=0.345 pd=2.96 ps=2.96 ; switch
xc26 ph2 cb26 sky130_fd_pr__cap_mim_m3_1 w=1.73 l=1.73 ; 7.1 fF, unit 6
xcs26 cb26 sel6 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.07 l=0.15 ad=0.31 as=0.31 pd=2.72 ps=2.72 ; switch

* Wire loads
cw_ph0 ph0 vssa 4f
cw_ph1 ph1 vssa 4f
cw_ph2 ph2 vssa 4f
cw_vbp vbp vssa 5f
cw_vbn vbn vssa 5f
.ends ring
