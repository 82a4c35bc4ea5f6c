* Bias currents with switched-capacitor reference
.subckt bias vdda vssa pd phi1 phi2 ib_cp ib_ugb ib_vccs

* power-down inverter
xmn_pdinv pd_b pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic inverter, minimum size
xmp_pdinv pd_b pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; logic inverter, 2x NMOS width

* resistor-defined reference for ib_ugb, ib_vccs and the amplifier tail
xmp_refsw ref_top pd vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; power-down switch, small against the resistor
xrref0 ref_top ref1 vssa sky130_fd_pr__res_high_po w=0.35 l=51 ; (vdda - Vgs)/R sets 5 uA, four segments
xrref1 ref1 ref2 vssa sky130_fd_pr__res_high_po w=0.35 l=51 ; (vdda - Vgs)/R sets 5 uA, four segments
xrref2 ref2 ref3 vssa sky130_fd_pr__res_high_po w=0.35 l=51 ; (vdda - Vgs)/R sets 5 uA, four segments
xrref3 ref3 vbn vssa sky130_fd_pr__res_high_po w=0.35 l=51 ; (vdda - Vgs)/R sets 5 uA, four segments
xmn_ref vbn vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt diode, long for flicker and mirror accuracy
xmn_refoff vbn pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds the mirror gates low in power-down
xmn_ugb0 ib_ugb vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one of 2 units of the reference diode, 10 uA out
xmn_ugb1 ib_ugb vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one of 2 units of the reference diode, 10 uA out
xmn_vccs0 ib_vccs vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one of 2 units of the reference diode, 10 uA out
xmn_vccs1 ib_vccs vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one of 2 units of the reference diode, 10 uA out
xmn_tail vbp vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one unit feeds the PMOS tail reference
xmp_bias vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; PMOS mirror reference, 100 um2 gate
xmp_bpoff vbp pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds vbp high in power-down

* start-up, pulls vbp down until the PMOS reference conducts
xmp_sense sense vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; level sense only, conducts well above 1 uA once vbp is near its operating point
xmn_sense sense vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 1 uA, a fifth of the reference unit
xmn_senseoff sense pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; defines the sense node in power-down
xmn_kickinv kick sense vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic inverter
xmp_kickinv kick sense vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; logic inverter
xmn_kick vbp kick kick_src vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pulls vbp down, long channel limits the pull to tens of uA
xmn_kicken kick_src pd_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; off in power-down

* reference voltage, 7/22 of vdda
xrdiv22 vdda div21 vssa sky130_fd_pr__res_high_po w=1 l=50 ; unit of 22, 1 um wide for ratio matching
xrdiv21 div21 div20 vssa sky130_fd_pr__res_high_po w=1 l=50 ; unit of 22, 1 um wide for ratio matching
xrdiv20 div20 div19 vssa sky130_fd_pr__res_high_po w=1 l=50 ; unit of 22, 1 um wide for ratio matching
xrdiv19 div19 div18 vssa sky130_fd_pr__res_high_po w=1 l=50 ; unit of 22, 1 um wide for ratio matching
xrdiv18 div18 div17 vssa sky130_fd_pr__res_high_po w=1 l=50 ; unit of 22, 1 um wide for ratio matching
xrdiv17 div17 div16 vssa sky130_fd_pr__res_high_po w=1 l=50 ; unit of 22, 1 um wide for ratio matching
xrdiv16 div16 div15 vssa sky130_fd_pr__res_high_po w=1 l=50 ; unit of 22, 1 um wide for ratio matching
xrdiv15 div15 div14 vssa sky130_fd_pr__res_high_po w=1 l=50 ; unit of 22, 1 um wide for ratio matching
xrdiv14 div14 div13 vssa sky130_fd_pr__res_high_po w=1 l=50 ; unit of 22, 1 um wide for ratio matching
xrdiv13 div13 div12 vssa sky130_fd_pr__res_high_po w=1 l=50 ; unit of 22, 1 um wide for ratio matching
xrdiv12 div12 div11 vssa sky130_fd_pr__res_high_po w=1 l=50 ; unit of 22, 1 um wide for ratio matching
xrdiv11 div11 div10 vssa sky130_fd_pr__res_high_po w=1 l=50 ; unit of 22, 1 um wide for ratio matching
xrdiv10 div10 div9 vssa sky130_fd_pr__res_high_po w=1 l=50 ; unit of 22, 1 um wide for ratio matching
xrdiv9 div9 div8 vssa sky130_fd_pr__res_high_po w=1 l=50 ; unit of 22, 1 um wide for ratio matching
xrdiv8 div8 vref vssa sky130_fd_pr__res_high_po w=1 l=50 ; unit of 22, 1 um wide for ratio matching
xrdiv7 vref div6 vssa sky130_fd_pr__res_high_po w=1 l=50 ; unit of 22, 1 um wide for ratio matching
xrdiv6 div6 div5 vssa sky130_fd_pr__res_high_po w=1 l=50 ; unit of 22, 1 um wide for ratio matching
xrdiv5 div5 div4 vssa sky130_fd_pr__res_high_po w=1 l=50 ; unit of 22, 1 um wide for ratio matching
xrdiv4 div4 div3 vssa sky130_fd_pr__res_high_po w=1 l=50 ; unit of 22, 1 um wide for ratio matching
xrdiv3 div3 div2 vssa sky130_fd_pr__res_high_po w=1 l=50 ; unit of 22, 1 um wide for ratio matching
xrdiv2 div2 div1 vssa sky130_fd_pr__res_high_po w=1 l=50 ; unit of 22, 1 um wide for ratio matching
xrdiv1 div1 div_bottom vssa sky130_fd_pr__res_high_po w=1 l=50 ; unit of 22, 1 um wide for ratio matching
xmn_divsw div_bottom pd_b vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; power-down switch, 0.15 % of the lower leg

* switched capacitor, phi1 charges C_ref from hold and phi2 empties it
xcref share vssa sky130_fd_pr__cap_mim_m3_1 w=6.95 l=6.95 ; C_ref, 100 fF with switch and wire parasitics, replica of the C_prop MIM
xmn_sw1 hold phi1 share vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch, 0.5 ns time constant against a 9 ns phase, little injection
xmn_sw2 share phi2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch, empties C_ref within the phase
xchold hold vssa sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; reservoir, 0.25 pF puts the hold pole at 2.6 MHz, above the crossover
xmn_holdoff hold pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; starts hold from ground after power-down

* servo source and its copy
xrsrc_servo0 vdda src_servo1 vssa sky130_fd_pr__res_high_po w=0.35 l=50 ; degeneration, 0.29 V, sets matching and limits start-up current
xrsrc_servo1 src_servo1 src_servo vssa sky130_fd_pr__res_high_po w=0.35 l=50 ; degeneration, 0.29 V, sets matching and limits start-up current
xmp_servo hold gate src_servo vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; PMOS mirror, 100 um2 gate, lvt for headroom at ss cold
xrsrc_copy0 vdda src_copy1 vssa sky130_fd_pr__res_high_po w=0.35 l=50 ; matches the servo degeneration
xrsrc_copy1 src_copy1 src_copy vssa sky130_fd_pr__res_high_po w=0.35 l=50 ; matches the servo degeneration
xmp_copy cp_mirror gate_filt src_copy vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matches the servo device
xmn_cpdiode cp_mirror cp_mirror vssa vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; lvt diode, 16 um long so the copy holds over the 0.4 to 0.85 V load range
xmn_cpout ib_cp cp_mirror vssa vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; lvt output, matches the diode
xmn_cpoff cp_mirror pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds the output gate low in power-down

* integrator and output filter
xcint gate vdda sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; integrator, sets the loop crossover near 1 MHz with the servo gate
xrfilt0 gate filt1 vssa sky130_fd_pr__res_high_po w=0.35 l=50 ; output filter resistor
xrfilt1 filt1 gate_filt vssa sky130_fd_pr__res_high_po w=0.35 l=50 ; output filter resistor
xcfilt gate_filt vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; output filter, corner near 1 MHz with the copy gate
xmp_gateoff gate pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; turns the servo off in power-down
xmp_filtoff gate_filt pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; turns the copy off in power-down

* servo amplifier
xmp_tail tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; tail, 1:1 with the PMOS reference
xrdeg_hold tail src_hold vssa sky130_fd_pr__res_high_po w=0.35 l=40 ; degeneration keeps the pair linear over the 0.16 V hold ripple
xrdeg_ref tail src_ref vssa sky130_fd_pr__res_high_po w=0.35 l=40 ; matches the other half
xmp_inhold load_hold hold src_hold vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; lvt input, works with inputs near 0.55 V at ss cold
xmp_inref load_ref vref src_ref vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; lvt input, matches the other half
xmn_ldhold load_hold load_hold vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt mirror diode, long for low offset
xmn_ldref load_ref load_ref vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt mirror diode, long for low offset
xmn_outhold gate load_hold vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pulls the gate down when hold is low
xmn_mirref pmirror load_ref vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copies the reference half to the PMOS mirror
xmp_mirdiode pmirror pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; PMOS mirror, 100 um2 gate, wide and short to keep its pole well above the crossover
xmp_outref gate pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; pulls the gate up when hold is high, output reaches vdda so the servo can turn off

* wire load estimates
cw_sense sense vssa 2f
cw_kick kick vssa 2f
cw_kick_src kick_src vssa 2f
cw_pd pd vssa 2f
cw_pd_b pd_b vssa 2f
cw_ref_top ref_top vssa 2f
cw_vbn vbn vssa 2f
cw_vbp vbp vssa 2f
cw_vref vref vssa 2f
cw_div_bottom div_bottom vssa 2f
cw_share share vssa 2f
cw_hold hold vssa 2f
cw_src_servo src_servo vssa 2f
cw_src_copy src_copy vssa 2f
cw_gate gate vssa 2f
cw_gate_filt gate_filt vssa 2f
cw_cp_mirror cp_mirror vssa 2f
cw_tail tail vssa 2f
cw_src_hold src_hold vssa 2f
cw_src_ref src_ref vssa 2f
cw_load_hold load_hold vssa 2f
cw_load_ref load_ref vssa 2f
cw_pmirror pmirror vssa 2f
cw_ref1 ref1 vssa 1f
cw_ref2 ref2 vssa 1f
cw_ref3 ref3 vssa 1f
cw_div21 div21 vssa 1f
cw_div20 div20 vssa 1f
cw_div19 div19 vssa 1f
cw_div18 div18 vssa 1f
cw_div17 div17 vssa 1f
cw_div16 div16 vssa 1f
cw_div15 div15 vssa 1f
cw_div14 div14 vssa 1f
cw_div13 div13 vssa 1f
cw_div12 div12 vssa 1f
cw_div11 div11 vssa 1f
cw_div10 div10 vssa 1f
cw_div9 div9 vssa 1f
cw_div8 div8 vssa 1f
cw_div6 div6 vssa 1f
cw_div5 div5 vssa 1f
cw_div4 div4 vssa 1f
cw_div3 div3 vssa 1f
cw_div2 div2 vssa 1f
cw_div1 div1 vssa 1f
cw_src_servo1 src_servo1 vssa 1f
cw_src_copy1 src_copy1 vssa 1f
cw_filt1 filt1 vssa 1f
cw_phi1 phi1 vssa 5f
cw_phi2 phi2 vssa 5f
cw_ib_cp ib_cp vssa 5f
cw_ib_ugb ib_ugb vssa 5f
cw_ib_vccs ib_vccs vssa 5f
.ends bias
