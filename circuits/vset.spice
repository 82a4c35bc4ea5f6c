* Precharge ladder and switches
.subckt vset vdda vssa pre_en pre_sel0 pre_sel1 vctrl vint

* ladder, eighteen equal units from vdda
xrl18 vdda t17 vssa sky130_fd_pr__res_high_po w=1 l=0.8 ; about 0.5 kohm, 9 kohm in all, sized for 2 us settling of 48 pF
xrl17 t17 t16 vssa sky130_fd_pr__res_high_po w=1 l=0.8
xrl16 t16 t15 vssa sky130_fd_pr__res_high_po w=1 l=0.8
xrl15 t15 t14 vssa sky130_fd_pr__res_high_po w=1 l=0.8
xrl14 t14 t13 vssa sky130_fd_pr__res_high_po w=1 l=0.8
xrl13 t13 t12 vssa sky130_fd_pr__res_high_po w=1 l=0.8
xrl12 t12 t11 vssa sky130_fd_pr__res_high_po w=1 l=0.8
xrl11 t11 t10 vssa sky130_fd_pr__res_high_po w=1 l=0.8
xrl10 t10 t9 vssa sky130_fd_pr__res_high_po w=1 l=0.8
xrl9 t9 t8 vssa sky130_fd_pr__res_high_po w=1 l=0.8
xrl8 t8 t7 vssa sky130_fd_pr__res_high_po w=1 l=0.8
xrl7 t7 t6 vssa sky130_fd_pr__res_high_po w=1 l=0.8
xrl6 t6 t5 vssa sky130_fd_pr__res_high_po w=1 l=0.8
xrl5 t5 t4 vssa sky130_fd_pr__res_high_po w=1 l=0.8
xrl4 t4 t3 vssa sky130_fd_pr__res_high_po w=1 l=0.8
xrl3 t3 t2 vssa sky130_fd_pr__res_high_po w=1 l=0.8
xrl2 t2 t1 vssa sky130_fd_pr__res_high_po w=1 l=0.8
xrl1 t1 lbot vssa sky130_fd_pr__res_high_po w=1 l=0.8
xmlen lbot pre_en vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 ; ladder off while pre_en = 0, 20 ohm against 9 kohm

* tap decode, 00 and 11 select the middle tap
xms0n sel0b pre_sel0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; select inverter
xms0p sel0b pre_sel0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xms1n sel1b pre_sel1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; select inverter
xms1p sel1b pre_sel1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmdlon1 slo pre_sel1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; decode gate, min size
xmdlon2 slo sel0b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdlop1 dlo_s pre_sel1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmdlop2 slo sel0b dlo_s vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmdhin1 shi pre_sel0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; decode gate, min size
xmdhin2 shi sel1b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdhip1 dhi_s pre_sel0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmdhip2 shi sel1b dhi_s vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmdmidn1 smid slo vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; decode gate, min size
xmdmidn2 smid shi vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdmidp1 dmid_s slo vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmdmidp2 smid shi dmid_s vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmilon slob slo vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; select complement
xmilop slob slo vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmimidn smidb smid vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmimidp smidb smid vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmihin shib shi vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmihip shib shi vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmenn enb pre_en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; enable complement
xmenp enb pre_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap multiplexer
xmmlon vp slo t7 vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; tap gate, a few hundred ohm at mid-rail
xmmlop vp slob t7 vdda sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmmmidn vp smid t9 vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmmmidp vp smidb t9 vdda sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmmhin vp shi t11 vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmmhip vp shib t11 vdda sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* T-switch to vctrl, middle held at vint while off
xmamcn vp pre_en mc vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; outer switch, sized with the ladder for 2 us settling
xmamcp vp enb mc vdda sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmbmcn mc pre_en vctrl vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; inner switch, sees vint on both sides while off, small because vctrl carries only C_prop and its parasitics
xmbmcp mc enb vctrl vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcmcn hold enb mc vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; connects the follower while off
xmcmcp hold pre_en mc vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* T-switch to vint, middle held at vint while off
xmamin vp pre_en mi vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; outer switch, sized with the ladder for 2 us settling
xmamip vp enb mi vdda sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmbmin mi pre_en vint vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; inner switch, sees vint on both sides while off
xmbmip mi enb vint vdda sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmcmin hold enb mi vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; connects the follower while off
xmcmip hold pre_en mi vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* follower bias from a resistor
xrf1 vdda fr1 vssa sky130_fd_pr__res_high_po w=0.35 l=160 ; four in series, about 2 uA at 1.8 V
xrf2 fr1 fr2 vssa sky130_fd_pr__res_high_po w=0.35 l=160
xrf3 fr2 fr3 vssa sky130_fd_pr__res_high_po w=0.35 l=160
xrf4 fr3 fbias vssa sky130_fd_pr__res_high_po w=0.35 l=160
xmfb fbias fbias vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bias diode

* follower of vint, nmos input, output on its inverting input
xmft ftail fbias vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2 uA tail
xmf1 fm vint ftail vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input on vint
xmf2 hold hold ftail vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input on the output
xmfl1 fm fm vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror load
xmfl2 hold fm vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror load

* wire loads
cw_pre_en pre_en vssa 3f
cw_pre_sel0 pre_sel0 vssa 2f
cw_pre_sel1 pre_sel1 vssa 2f
cw_vctrl vctrl vssa 5f
cw_vint vint vssa 5f
cw_lbot lbot vssa 2f
cw_sel0b sel0b vssa 1f
cw_sel1b sel1b vssa 1f
cw_s5 slo vssa 2f
cw_s6 smid vssa 2f
cw_s7 shi vssa 2f
cw_s5b slob vssa 2f
cw_s6b smidb vssa 2f
cw_s7b shib vssa 2f
cw_enb enb vssa 3f
cw_vp vp vssa 3f
cw_mc mc vssa 2f
cw_mi mi vssa 2f
cw_hold hold vssa 3f
cw_fbias fbias vssa 1f
cw_ftail ftail vssa 1f
cw_fm fm vssa 1f
cw_d5_s dlo_s vssa 1f
cw_d6_s dmid_s vssa 1f
cw_d7_s dhi_s vssa 1f
cw_t1 t1 vssa 1f
cw_t2 t2 vssa 1f
cw_t3 t3 vssa 1f
cw_t4 t4 vssa 1f
cw_t5 t5 vssa 1f
cw_t6 t6 vssa 1f
cw_t7 t7 vssa 1f
cw_t8 t8 vssa 1f
cw_t9 t9 vssa 1f
cw_t10 t10 vssa 1f
cw_t11 t11 vssa 1f
cw_t12 t12 vssa 1f
cw_t13 t13 vssa 1f
cw_t14 t14 vssa 1f
cw_t15 t15 vssa 1f
cw_t16 t16 vssa 1f
cw_t17 t17 vssa 1f
cw_fr1 fr1 vssa 1f
cw_fr2 fr2 vssa 1f
cw_fr3 fr3 vssa 1f
.ends vset
