* Output buffer and glitch-free clock select
.subckt obuf vdda vssa ph0 ph1 ph2 ref_clk out_en bypass clk_out clk_vco

* Phase receivers, one per ring phase
* The NMOS is widened until the receiver threshold sits at the middle of the ring swing.
xprx0 q0 ph0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; receiver, threshold at mid-swing, same load on every phase
xnrx0 q0 ph0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.191 as=0.191 pd=1.9 ps=1.9 ; receiver, threshold at mid-swing, same load on every phase
xprx1 q1 ph1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; receiver, threshold at mid-swing, same load on every phase
xnrx1 q1 ph1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.191 as=0.191 pd=1.9 ps=1.9 ; receiver, threshold at mid-swing, same load on every phase
xprx2 q2 ph2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; receiver, threshold at mid-swing, same load on every phase
xnrx2 q2 ph2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.191 as=0.191 pd=1.9 ps=1.9 ; receiver, threshold at mid-swing, same load on every phase

* Divider clock, never gated
xpdv1 dv q1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fanout 2
xndv1 dv q1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fanout 2
xpdv2 clk_vco dv vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives the first dmc23 cell
xndv2 clk_vco dv vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the first dmc23 cell
xpdmy dummy q2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; dummy, loads q2 like q0 and q1
xndmy dummy q2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; dummy, loads q2 like q0 and q1

* Oscillator clock
xpco1 cin q0 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fanout 2, same load on q0 as on q1 and q2
xnco1 cin q0 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fanout 2, same load on q0 as on q1 and q2
xpce ce cin vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; buffer, keeps the switching of cx off q0 and the ring
xnce ce cin vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; buffer, keeps the switching of cx off q0 and the ring
xpcd ce_d cin vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.65 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; long, lags ce by about 155 ps at tt (run h_obuf/edge)
xncd ce_d cin vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, lags ce by about 155 ps at tt (run h_obuf/edge)
xncx1 cx ce cx_n vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair, cx falls only after ce_d
xncx2 cx_n ce_d vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair, cx falls only after ce_d
xpcx1 cx ce dcc_p vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; next to cx, isolates the loop's devices before cx falls
xpdcs dcc_p vdcc vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; set by the loop, with xpdcf spans 42 to 71% at 792 MHz and tt for vdcc of 0.15 to 1.1 V (run h_obuf/edge)
xpdcf dcc_p vssa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; always on, keeps co falling at any vdcc
xpcxk dcc_p co vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; keeper, restores cx and dcc_p to vdda soon after co falls
xpco2 co cx vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives the flip-flop clocks, the gate and the replica
xnco2 co cx vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the flip-flop clocks, the gate and the replica
xpcb cob co vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fanout 2
xncb cob co vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fanout 2

* Duty-cycle restorer
* The loop moves only the fall of co, through the pull-up of cx. The rise of co follows ce_d,
* and the keeper recharges cx and dcc_p before every rise, so the rise starts from the same
* state whatever vdcc is. The flip-flops are clocked from co after the stage, so they still
* change while the gate's own clock is low.
* The sense node cr is a replica of the gate's input stage, so the loop sees co's fall at the
* gate's threshold. co is never gated, so the setting holds while clk_out is stopped.
xpcr cr co vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xpgoa
xncr1 cr co cr_n vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xngoa
xncr2 cr_n vdda vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xngob, always on
xrdca cr dcc_a vssa sky130_fd_pr__res_high_po w=0.35 l=64 ; 59 kohm with the pair's gate averages cr over about 2 ns, and dwarfs the replica's on-resistance
xrdcr vdda dcc_b vssa sky130_fd_pr__res_high_po w=0.35 l=205 ; target 48.75% at cr, which centres clk_out on 50% (run h_obuf/so_duty2)
xrdcg dcc_b vssa vssa sky130_fd_pr__res_high_po w=0.35 l=195 ; target 48.75% at cr, which centres clk_out on 50% (run h_obuf/so_duty2)
xndci dcc_d dcc_a dcc_s vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input pair, 8 um2 for an offset sigma of 3.4 mV with the mirror, 0.2% of duty (run h_obuf/ota)
xndco vdcc dcc_b dcc_s vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input pair, 8 um2 for an offset sigma of 3.4 mV with the mirror, 0.2% of duty (run h_obuf/ota)
xpdcd dcc_d dcc_d vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror, 8 um2, puts dcc_d near the working vdcc
xpdcm vdcc dcc_d vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror, 8 um2, puts dcc_d near the working vdcc
xrdct dcc_s vssa vssa sky130_fd_pr__res_high_po w=0.35 l=21 ; tail, 19.5 kohm gives about 11 uA without a bias input
xcdcc vdcc vssa sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; 392 fF integrator, against the 2 ns average and the mirror pole

* Restorer start
* The ring can stand with co at either level (power-up, pd, an operating point), and the loop
* would then start from an end stop. While dcc_t, a slow average of cr, lies outside about
* 0.5 to 1.3 V, vdcc is held at the mirror's diode voltage and dcc_a near dcc_b, so the loop
* starts close to its working point.
xrdcu cr dcc_t vssa sky130_fd_pr__res_high_po w=0.35 l=215 ; 200 kohm with xcdcu keeps dcc_t inside the window while the ring runs
xcdcu dcc_t vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; 8 fF
xpdh dcc_h dcc_t vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt against a long NMOS, upper threshold near 1.3 V (run h_obuf/det)
xndh dcc_h dcc_t vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, upper threshold near 1.3 V
xpdw1 dcc_r dcc_t vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, lower threshold near 0.5 V
xpdw2 dcc_r dcc_h vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, lower threshold near 0.5 V
xndw1 dcc_r dcc_t dcc_w vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt, lower threshold near 0.5 V (run h_obuf/det)
xndw2 dcc_w dcc_h vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic
xndr vdcc dcc_r dcc_d vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch, minimum
xndq vdda dcc_r dcc_a vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; follower, lifts dcc_a to about 0.8 V with co high (run h_obuf/stf)
xpdq vssa dcc_h dcc_a vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; lvt follower, pulls dcc_a to about 1 V with co low (run h_obuf/stf)

* Reference clock
xprc1 rcb ref_clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small input load on ref_clk
xnrc1 rcb ref_clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small input load on ref_clk
xprc2 rc rcb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the flip-flop clocks and the gate
xnrc2 rc rcb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the flip-flop clocks and the gate

* Path requests
xpenb out_enb out_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; logic, minimum
xnenb out_enb out_en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic, minimum
xpbyb bypassb bypass vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; logic, minimum
xnbyb bypassb bypass vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic, minimum
xprqo0 rqo_p0 out_enb vdda vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 ; logic, series stack
xprqo1 rqo_p1 bypass rqo_p0 vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 ; logic, series stack
xprqo2 req_osc gate_ref rqo_p1 vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 ; logic, series stack
xnrqo0 req_osc out_enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic
xnrqo1 req_osc bypass vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic
xnrqo2 req_osc gate_ref vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic
xprqr0 rqr_p0 bypassb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; logic, series stack
xprqr1 req_ref gate_osc rqr_p0 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; logic, series stack
xnrqr0 req_ref bypassb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic
xnrqr1 req_ref gate_osc vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic

* Oscillator path synchroniser
xpfo1mia fo1mi_p req_osc vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; master input, open while the clock is high
xpfo1mie fo1_m cob fo1mi_p vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; master input, open while the clock is high
xnfo1mie fo1_m co fo1mi_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; master input, open while the clock is high
xnfo1mia fo1mi_n req_osc vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; master input, open while the clock is high
xpfo1mq fo1_qm fo1_m vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; master output, minimum
xnfo1mq fo1_qm fo1_m vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; master output, minimum
xpfo1mfa fo1mf_p fo1_qm vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; master keeper, minimum
xpfo1mfe fo1_m co fo1mf_p vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; master keeper, minimum
xnfo1mfe fo1_m cob fo1mf_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; master keeper, minimum
xnfo1mfa fo1mf_n fo1_qm vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; master keeper, minimum
xpfo1sia fo1si_p fo1_qm vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; slave input, open while the clock is low
xpfo1sie fo1_s co fo1si_p vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; slave input, open while the clock is low
xnfo1sie fo1_s cob fo1si_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; slave input, open while the clock is low
xnfo1sia fo1si_n fo1_qm vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; slave input, open while the clock is low
xpfo1sq sync_osc fo1_s vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; slave output, minimum
xnfo1sq sync_osc fo1_s vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; slave output, minimum
xpfo1sfa fo1sf_p sync_osc vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; slave keeper, minimum
xpfo1sfe fo1_s cob fo1sf_p vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; slave keeper, minimum
xnfo1sfe fo1_s co fo1sf_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; slave keeper, minimum
xnfo1sfa fo1sf_n sync_osc vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; slave keeper, minimum
xpfo2mia fo2mi_p sync_osc vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; master input, open while the clock is high
xpfo2mie fo2_m cob fo2mi_p vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; master input, open while the clock is high
xnfo2mie fo2_m co fo2mi_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; master input, open while the clock is high
xnfo2mia fo2mi_n sync_osc vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; master input, open while the clock is high
xpfo2mq fo2_qm fo2_m vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; master output, minimum
xnfo2mq fo2_qm fo2_m vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; master output, minimum
xpfo2mfa fo2mf_p fo2_qm vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; master keeper, minimum
xpfo2mfe fo2_m co fo2mf_p vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; master keeper, minimum
xnfo2mfe fo2_m cob fo2mf_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; master keeper, minimum
xnfo2mfa fo2mf_n fo2_qm vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; master keeper, minimum
xpfo2sia fo2si_p fo2_qm vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; slave input, open while the clock is low
xpfo2sie fo2_s co fo2si_p vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; slave input, open while the clock is low
xnfo2sie fo2_s cob fo2si_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; slave input, open while the clock is low
xnfo2sia fo2si_n fo2_qm vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; slave input, open while the clock is low
xpfo2sq gate_osc fo2_s vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; slave output, minimum
xnfo2sq gate_osc fo2_s vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; slave output, minimum
xpfo2sfa fo2sf_p gate_osc vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; slave keeper, minimum
xpfo2sfe fo2_s cob fo2sf_p vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; slave keeper, minimum
xnfo2sfe fo2_s co fo2sf_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; slave keeper, minimum
xnfo2sfa fo2sf_n gate_osc vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; slave keeper, minimum

* Reference path synchroniser
* bypass = 0 clears both masters at once, so the reference path is closed even with
* ref_clk stopped low. bypass must change clear of a rising ref_clk edge, which holds
* for a controller clocked by ref_clk.
xpfr1mia fr1mi_p req_ref vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; master input, open while the clock is high
xpfr1mie fr1_m rcb fr1mi_p vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; master input, open while the clock is high
xnfr1mie fr1_m rc fr1mi_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; master input, open while the clock is high
xnfr1mia fr1mi_n req_ref vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; master input, open while the clock is high
xpfr1mc0 fr1mc_p0 fr1_m vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; master output, clear forces 0, series stack
xpfr1mc1 fr1_qm bypassb fr1mc_p0 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; master output, clear forces 0, series stack
xnfr1mc0 fr1_qm fr1_m vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; master output, clear forces 0
xnfr1mc1 fr1_qm bypassb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; master output, clear forces 0
xpfr1mfa fr1mf_p fr1_qm vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; master keeper, minimum
xpfr1mfe fr1_m rc fr1mf_p vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; master keeper, minimum
xnfr1mfe fr1_m rcb fr1mf_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; master keeper, minimum
xnfr1mfa fr1mf_n fr1_qm vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; master keeper, minimum
xpfr1sia fr1si_p fr1_qm vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; slave input, open while the clock is low
xpfr1sie fr1_s rc fr1si_p vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; slave input, open while the clock is low
xnfr1sie fr1_s rcb fr1si_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; slave input, open while the clock is low
xnfr1sia fr1si_n fr1_qm vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; slave input, open while the clock is low
xpfr1sq sync_ref fr1_s vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; slave output, minimum
xnfr1sq sync_ref fr1_s vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; slave output, minimum
xpfr1sfa fr1sf_p sync_ref vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; slave keeper, minimum
xpfr1sfe fr1_s rcb fr1sf_p vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; slave keeper, minimum
xnfr1sfe fr1_s rc fr1sf_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; slave keeper, minimum
xnfr1sfa fr1sf_n sync_ref vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; slave keeper, minimum
xpfr2mia fr2mi_p sync_ref vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; master input, open while the clock is high
xpfr2mie fr2_m rcb fr2mi_p vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; master input, open while the clock is high
xnfr2mie fr2_m rc fr2mi_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; master input, open while the clock is high
xnfr2mia fr2mi_n sync_ref vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; master input, open while the clock is high
xpfr2mc0 fr2mc_p0 fr2_m vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; master output, clear forces 0, series stack
xpfr2mc1 fr2_qm bypassb fr2mc_p0 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; master output, clear forces 0, series stack
xnfr2mc0 fr2_qm fr2_m vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; master output, clear forces 0
xnfr2mc1 fr2_qm bypassb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; master output, clear forces 0
xpfr2mfa fr2mf_p fr2_qm vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; master keeper, minimum
xpfr2mfe fr2_m rc fr2mf_p vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; master keeper, minimum
xnfr2mfe fr2_m rcb fr2mf_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; master keeper, minimum
xnfr2mfa fr2mf_n fr2_qm vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; master keeper, minimum
xpfr2sia fr2si_p fr2_qm vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; slave input, open while the clock is low
xpfr2sie fr2_s rc fr2si_p vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; slave input, open while the clock is low
xnfr2sie fr2_s rcb fr2si_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; slave input, open while the clock is low
xnfr2sia fr2si_n fr2_qm vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; slave input, open while the clock is low
xpfr2sq gate_ref fr2_s vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; slave output, minimum
xnfr2sq gate_ref fr2_s vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; slave output, minimum
xpfr2sfa fr2sf_p gate_ref vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; slave keeper, minimum
xpfr2sfe fr2_s rcb fr2sf_p vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; slave keeper, minimum
xnfr2sfe fr2_s rc fr2sf_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; slave keeper, minimum
xnfr2sfa fr2sf_n gate_ref vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; slave keeper, minimum

* Oscillator path release on the reference clock
* The oscillator path's latches take only co, so with the ring stopped by pd (reset, power-up)
* they can hold the path open and keep the reference path closed. While the path is unrequested
* and ref_clk is low, they are forced closed. out_en and bypass change just after a rising
* ref_clk edge, so the first low half comes 9 ns or more after the request fell, when a running
* ring has long closed the path on its own and the clear changes nothing.
xpidl osc_idle req_osc vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; logic, minimum
xnidl osc_idle req_osc vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic, minimum
xpcla osc_clearb osc_idle vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; logic, minimum
xpclb osc_clearb rcb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; logic, minimum
xncla osc_clearb osc_idle cl_s vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; logic, series pair
xnclb cl_s rcb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; logic, series pair
xpcl_fo1_m fo1_m osc_clearb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; clear to the closed state, overrides the minimum latch stacks
xpcl_fo1_s fo1_s osc_clearb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; clear to the closed state, overrides the minimum latch stacks
xpcl_fo2_m fo2_m osc_clearb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; clear to the closed state, overrides the minimum latch stacks
xpcl_fo2_s fo2_s osc_clearb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; clear to the closed state, overrides the minimum latch stacks

* Clock gates and select
xpgoa pass_oscb co vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gate, equal edges
xpgob pass_oscb gate_osc vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gate, equal edges
xngoa pass_oscb co go_s vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gate, equal edges, series pair
xngob go_s gate_osc vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gate, equal edges, series pair
xpgra pass_refb rc vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gate, equal edges
xpgrb pass_refb gate_ref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gate, equal edges
xngra pass_refb rc gr_s vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gate, equal edges, series pair
xngrb gr_s gate_ref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gate, equal edges, series pair
xpsela sel pass_oscb vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; select, equal edges
xpselb sel pass_refb vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; select, equal edges
xnsela sel pass_oscb sel_s vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; select, equal edges, series pair
xnselb sel_s pass_refb vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; select, equal edges, series pair

* Output driver
xpdr1 drv sel vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; fanout 3
xndr1 drv sel vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fanout 3
xpdr2 clk_out drv vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; drives the clkbuf_16 input and 50 fF
xndr2 clk_out drv vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; drives the clkbuf_16 input and 50 fF

* Wire loads
cw_q0 q0 vssa 2f
cw_q1 q1 vssa 2f
cw_q2 q2 vssa 2f
cw_co co vssa 4f
cw_cob cob vssa 2f
cw_ce ce vssa 2f
cw_cx cx vssa 1f
cw_rc rc vssa 3f
cw_rcb rcb vssa 2f
cw_ref_clk ref_clk vssa 5f
cw_clk_vco clk_vco vssa 10f
cw_clk_out clk_out vssa 5f
cw_sel sel vssa 2f
cw_drv drv vssa 2f
cw_gate_osc gate_osc vssa 2f
cw_gate_ref gate_ref vssa 2f
cw_osc_clearb osc_clearb vssa 3f
cw_out_en out_en vssa 5f
cw_bypass bypass vssa 5f
.ends obuf
