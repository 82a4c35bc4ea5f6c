* Voltage-controlled current source
.subckt vccs vdda vssa vctrl kv0 kv1 ib_vccs pd vbp vbn

* Every current in the cell is twice what the ring's sources and sinks draw, so the mirrors into
* the ring are 1x and 1.43x, and the noise power of each device but xpib is half per unit of ring
* current. The cell is built from repeated fingers and resistor units, so vbp and vbn follow
* vctrl exactly as in a cell of one unit. Resistors are doubled as parallel units, because a
* res_high_po of twice the width is not half the resistance (its head resistance does not scale).

* Degenerated input device
xm1 vbp vctrl src vssa sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; lvt, W/L 80 keeps it conducting at vctrl = 0.6 V, L = 1 for flicker
xr0a src deg1 vssa sky130_fd_pr__res_high_po w=1 l=7.4 ; 3.0 kohm unit, the pair sets the gain with kv = 11
xr0b src deg1 vssa sky130_fd_pr__res_high_po w=1 l=7.4 ; parallel unit of xr0a
xrba deg1 deg2 vssa sky130_fd_pr__res_high_po w=1 l=10.5 ; 4.0 kohm unit, the pair shorted by kv0
xrbb deg1 deg2 vssa sky130_fd_pr__res_high_po w=1 l=10.5 ; parallel unit of xrba
xrca deg2 deg3 vssa sky130_fd_pr__res_high_po w=1 l=15.4 ; 5.6 kohm unit, the pair shorted by kv1
xrcb deg2 deg3 vssa sky130_fd_pr__res_high_po w=1 l=15.4 ; parallel unit of xrca
xkv0 deg1 kv0 deg2 vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; switch, 30 ohm is 1% of the string
xkv1 deg2 kv1 deg3 vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; switch, 30 ohm is 1% of the string
xon1 deg3 pdb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; power-down switch, 30 ohm

* Base current, Vgs of xma over xr2a and xr2b
* The base tracks the Vgs of xm1 over temperature, so the sum is close to vctrl/R.
* ib_vccs only biases xma and sets the base through the log of its current.
xpib ib_vccs ib_vccs vdda vdda sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=4 ad=7.25 as=10.875 pd=51.16 ps=76.74 ; diode for the 10 uA from bias, 100 um2 gate
xpia bref ib_vccs vdda vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=2 nf=8 ad=14.5 as=18.125 pd=102.32 ps=127.9 ; 20 uA copy into xma, 200 um2 gate
xma bref bgate vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 ; lvt, 5 uA/um2 sets a milder Vgs slope than xm1
xmb vbp bref bgate vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; lvt follower, carries the 114 uA base
xr2a bgate base1 vssa sky130_fd_pr__res_high_po w=1 l=34 ; 11.7 kohm unit, the pair sets a base of about 114 uA
xr2b bgate base1 vssa sky130_fd_pr__res_high_po w=1 l=34 ; parallel unit of xr2a
xon2 base1 pdb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; power-down switch, 30 ohm

* Mirrors to the ring
xpa vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=96 l=2.1 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 ; vbp diode, 200 um2 gate, ring sources are 1x
xpb vbn vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=96 l=2.1 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 ; copy into the vbn diode, 200 um2 gate
xnb vbn vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=28 l=0.5 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 ; lvt vbn diode, ring sinks are 1.43x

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
