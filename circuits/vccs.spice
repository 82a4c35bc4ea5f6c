* Voltage-controlled current source
.subckt vccs vdda vssa vctrl kv0 kv1 ib_vccs pd vbp vbn

* Degenerated input device
xm1 vbp vctrl src vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; lvt, W/L 40 keeps it conducting at vctrl = 0.6 V, L = 1 for flicker
xr0 src deg1 vssa sky130_fd_pr__res_high_po w=1 l=7.4 ; 3.0 kohm, sets the gain with kv = 11
xrb deg1 deg2 vssa sky130_fd_pr__res_high_po w=1 l=10.5 ; 4.0 kohm, shorted by kv0
xrc deg2 deg3 vssa sky130_fd_pr__res_high_po w=1 l=15.4 ; 5.6 kohm, shorted by kv1
xkv0 deg1 kv0 deg2 vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; switch, 60 ohm is 1% of the string
xkv1 deg2 kv1 deg3 vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; switch, 60 ohm is 1% of the string
xon1 deg3 pdb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; power-down switch, 60 ohm

* Base current, Vgs of xma over xr2
* The base tracks the Vgs of xm1 over temperature, so the sum is close to vctrl/R.
* ib_vccs only biases xma and sets the base through the log of its current.
xpib ib_vccs ib_vccs vdda vdda sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=4 ad=7.25 as=10.875 pd=51.16 ps=76.74 ; diode for the 10 uA from bias, 100 um2 gate
xpia bref ib_vccs vdda vdda sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=4 ad=7.25 as=10.875 pd=51.16 ps=76.74 ; 10 uA copy into xma, 100 um2 gate
xma bref bgate vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; lvt, 5 uA/um2 sets a milder Vgs slope than xm1
xmb vbp bref bgate vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; lvt follower, carries the 57 uA base
xr2 bgate base1 vssa sky130_fd_pr__res_high_po w=1 l=34 ; 11.7 kohm, base of about 57 uA
xon2 base1 pdb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; power-down switch, 60 ohm

* Mirrors to the ring
xpa vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=2.1 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 ; vbp diode, 100 um2 gate, ring sources are 2x
xpb vbn vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=2.1 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 ; copy into the vbn diode, 100 um2 gate
xnb vbn vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 ; lvt vbn diode, ring sinks are 2.9x

* Power down
xpdp pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic
xpdn pdb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic
xoffp vbp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds vbp at vdda
xoffi ib_vccs pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the ib_vccs diode off
xoffn vbn pd vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds vbn at vssa
xoffr bref pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the follower off

* Wire loads
cw_vbp vbp vssa 10f
cw_vbn vbn vssa 10f
cw_vctrl vctrl vssa 3f
cw_src src vssa 2f
cw_bref bref vssa 2f
cw_bgate bgate vssa 2f
cw_ib_vccs ib_vccs vssa 5f
cw_pdb pdb vssa 2f
.ends vccs
