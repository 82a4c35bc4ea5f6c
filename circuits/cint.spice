* Integrating capacitor with a switched segment
.subckt cint vdda vssa vint cint_sel

* fixed part, 24 units of 1.5 pF
xcf1 vint vssa sky130_fd_pr__cap_mim_m3_1 w=27.236 l=27.236 ; 1.5 pF unit, 36 pF in all
xcf2 vint vssa sky130_fd_pr__cap_mim_m3_1 w=27.236 l=27.236
xcf3 vint vssa sky130_fd_pr__cap_mim_m3_1 w=27.236 l=27.236
xcf4 vint vssa sky130_fd_pr__cap_mim_m3_1 w=27.236 l=27.236
xcf5 vint vssa sky130_fd_pr__cap_mim_m3_1 w=27.236 l=27.236
xcf6 vint vssa sky130_fd_pr__cap_mim_m3_1 w=27.236 l=27.236
xcf7 vint vssa sky130_fd_pr__cap_mim_m3_1 w=27.236 l=27.236
xcf8 vint vssa sky130_fd_pr__cap_mim_m3_1 w=27.236 l=27.236
xcf9 vint vssa sky130_fd_pr__cap_mim_m3_1 w=27.236 l=27.236
xcf10 vint vssa sky130_fd_pr__cap_mim_m3_1 w=27.236 l=27.236
xcf11 vint vssa sky130_fd_pr__cap_mim_m3_1 w=27.236 l=27.236
xcf12 vint vssa sky130_fd_pr__cap_mim_m3_1 w=27.236 l=27.236
xcf13 vint vssa sky130_fd_pr__cap_mim_m3_1 w=27.236 l=27.236
xcf14 vint vssa sky130_fd_pr__cap_mim_m3_1 w=27.236 l=27.236
xcf15 vint vssa sky130_fd_pr__cap_mim_m3_1 w=27.236 l=27.236
xcf16 vint vssa sky130_fd_pr__cap_mim_m3_1 w=27.236 l=27.236
xcf17 vint vssa sky130_fd_pr__cap_mim_m3_1 w=27.236 l=27.236
xcf18 vint vssa sky130_fd_pr__cap_mim_m3_1 w=27.236 l=27.236
xcf19 vint vssa sky130_fd_pr__cap_mim_m3_1 w=27.236 l=27.236
xcf20 vint vssa sky130_fd_pr__cap_mim_m3_1 w=27.236 l=27.236
xcf21 vint vssa sky130_fd_pr__cap_mim_m3_1 w=27.236 l=27.236
xcf22 vint vssa sky130_fd_pr__cap_mim_m3_1 w=27.236 l=27.236
xcf23 vint vssa sky130_fd_pr__cap_mim_m3_1 w=27.236 l=27.236
xcf24 vint vssa sky130_fd_pr__cap_mim_m3_1 w=27.236 l=27.236

* switched segment, 8 units
xcs1 seg vssa sky130_fd_pr__cap_mim_m3_1 w=27.236 l=27.236 ; 12 pF in all
xcs2 seg vssa sky130_fd_pr__cap_mim_m3_1 w=27.236 l=27.236
xcs3 seg vssa sky130_fd_pr__cap_mim_m3_1 w=27.236 l=27.236
xcs4 seg vssa sky130_fd_pr__cap_mim_m3_1 w=27.236 l=27.236
xcs5 seg vssa sky130_fd_pr__cap_mim_m3_1 w=27.236 l=27.236
xcs6 seg vssa sky130_fd_pr__cap_mim_m3_1 w=27.236 l=27.236
xcs7 seg vssa sky130_fd_pr__cap_mim_m3_1 w=27.236 l=27.236
xcs8 seg vssa sky130_fd_pr__cap_mim_m3_1 w=27.236 l=27.236

* select decode
xmseln selb cint_sel vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; select inverter
xmselp selb cint_sel vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* segment switch, sees vint on both sides while open
* Both halves are low-threshold, because at ss and -40 C a regular pmos leaves a gap near
* mid-rail where neither half conducts (5.7 kohm at 1.0 V with 16/40 um, 0.4 kohm with the
* low-threshold pmos; runs h_cint/sw and h_cint/cell, schematic). Off, each gate sits 0.45
* to 1.35 V beyond its terminals, so the channel leaks nothing and only the junctions count.
* The inner strips of the fingers, the smaller diffusion, face vint. A toggle of cint_sel
* injects under 0.5 mV onto vint, and it toggles only while the output is gated, before
* precharge.
xmsn vint cint_sel seg vssa sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 ; carries the low end, where the pmos has little overdrive, kept small for its junction leakage
xmsp vint selb seg vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 ; minimum lvt length, 48 um holds the pair at 400 ohm or less over 0.45 to 1.35 V at every corner
xmhn hold selb seg vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; connects the follower while the segment is out
xmhp hold cint_sel seg vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pmos half

* follower bias from a resistor
xrf1 vdda fr1 vssa sky130_fd_pr__res_high_po w=0.35 l=160 ; four in series, about 2 uA at 1.8 V
xrf2 fr1 fr2 vssa sky130_fd_pr__res_high_po w=0.35 l=160
xrf3 fr2 fr3 vssa sky130_fd_pr__res_high_po w=0.35 l=160
xrf4 fr3 fbias vssa sky130_fd_pr__res_high_po w=0.35 l=160
xmfb fbias fbias vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bias diode

* follower, nmos input, output on its inverting input
xmft ftail fbias vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2 uA tail
xmf1 fm vint ftail vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input on vint, leaks only gate current
xmf2 hold hold ftail vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input on the output
xmfl1 fm fm vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror load
xmfl2 hold fm vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror load

* wire loads
cw_vint vint vssa 20f
cw_cint_sel cint_sel vssa 2f
cw_seg seg vssa 10f
cw_selb selb vssa 2f
cw_hold hold vssa 2f
cw_fbias fbias vssa 2f
cw_ftail ftail vssa 1f
cw_fm fm vssa 1f
cw_fr1 fr1 vssa 1f
cw_fr2 fr2 vssa 1f
cw_fr3 fr3 vssa 1f
.ends cint
