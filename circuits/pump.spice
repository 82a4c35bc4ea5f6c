* Cascode charge pump with filter capacitor and reset switch
.subckt pump vdda vssa up upb dn dnb rst rstb icp0 icp1 icp2 ib_cp ib_ugb vctrl vint

* amplifier and cascode bias from ib_ugb
xmbd ib_ugb ib_ugb vdda vdda sky130_fd_pr__pfet_01v8 w=28 l=2 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32 ; receives 10 uA, about 0.15 V overdrive
xmbm nbu ib_ugb vdda vdda sky130_fd_pr__pfet_01v8 w=14 l=2 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16 ; 5 uA to the nmos bias diode
xmbn nbu nbu vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; nmos bias diode, 5 uA
xmbcn vbnc ib_ugb vdda vdda sky130_fd_pr__pfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; 2.5 uA into the nmos cascode bias
xmbcd vbnc vbnc vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long diode, sets about 0.2 V across the nmos sources
xmbpn vbpc nbu vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2.5 uA out of the pmos cascode bias
xmbpd vbpc vbpc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long diode, sets about 0.2 V across the pmos sources

* unit current reference, wide-swing cascode
xmrp rp1 ib_cp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; one unit, 2.86 uA from bias, 100 um2 of gate for matching and flicker
xmrpc ib_cp vbpc rp1 vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; cascode, keeps the unit at the legs' drain voltage
xmcp1 cp1 ib_cp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; two units to the nmos reference
xmcpc1 vbn vbpc cp1 vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; cascode
xmcp2 cp1 ib_cp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmcpc2 vbn vbpc cp1 vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrnc1 vbn vbnc rn1 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode of the nmos reference
xmrn1 rn1 vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit sink, W = L keeps vbn where it was, 16 um2 for matching
xmrnc2 vbn vbnc rn1 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrn2 rn1 vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* current bits
xmi0n icp0b icp0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; bit inverter
xmi0p icp0b icp0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi1n icp1b icp1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi1p icp1b icp1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi2n icp2b icp2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi2p icp2b icp2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* leg f, 4 units
xmpsf1 psf ib_cp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; unit source, 2.86 uA, 100 um2 of gate for matching and flicker
xmpcf1 xup vbpc psf vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit cascode
xmnsf1 nsf vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit sink, 16 um2 for matching
xmncf1 xdn vbnc nsf vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit cascode
xmpsf2 psf ib_cp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpcf2 xup vbpc psf vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnsf2 nsf vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmncf2 xdn vbnc nsf vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpsf3 psf ib_cp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpcf3 xup vbpc psf vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnsf3 nsf vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmncf3 xdn vbnc nsf vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpsf4 psf ib_cp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpcf4 xup vbpc psf vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnsf4 nsf vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmncf4 xdn vbnc nsf vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* leg b0, 1 unit
* The switched legs keep running and are steered, because gating 100 um2 unit gates kicked
* ib_cp and vbn for hundreds of nanoseconds after a code change.
xmsob0 xup icp0b pb0 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; steers the leg to the output when the bit is set, half the output switch
xmsdb0 vbuf icp0 pb0 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; dumps it into vbuf otherwise, so the units never stop
xmnob0 xdn icp0 nb0 vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same pair on the sink side, half the output switch
xmndb0 vbuf icp0b nb0 vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sink-side dump
xmpsb01 psb0 ib_cp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; unit source, 2.86 uA, 100 um2 of gate for matching and flicker
xmpcb01 pb0 vbpc psb0 vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit cascode
xmnsb01 nsb0 vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit sink, 16 um2 for matching
xmncb01 nb0 vbnc nsb0 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit cascode

* leg b1, 2 units
xmsob1 xup icp1b pb1 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsdb1 vbuf icp1 pb1 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnob1 xdn icp1 nb1 vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmndb1 vbuf icp1b nb1 vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpsb11 psb1 ib_cp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpcb11 pb1 vbpc psb1 vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnsb11 nsb1 vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmncb11 nb1 vbnc nsb1 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpsb12 psb1 ib_cp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpcb12 pb1 vbpc psb1 vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnsb12 nsb1 vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmncb12 nb1 vbnc nsb1 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* leg b2, 4 units
xmsob2 xup icp2b pb2 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsdb2 vbuf icp2 pb2 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnob2 xdn icp2 nb2 vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmndb2 vbuf icp2b nb2 vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpsb21 psb2 ib_cp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpcb21 pb2 vbpc psb2 vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnsb21 nsb2 vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmncb21 nb2 vbnc nsb2 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpsb22 psb2 ib_cp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpcb22 pb2 vbpc psb2 vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnsb22 nsb2 vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmncb22 nb2 vbnc nsb2 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpsb23 psb2 ib_cp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpcb23 pb2 vbpc psb2 vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnsb23 nsb2 vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmncb23 nb2 vbnc nsb2 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpsb24 psb2 ib_cp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpcb24 pb2 vbpc psb2 vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnsb24 nsb2 vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmncb24 nb2 vbnc nsb2 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* steering switches, idle side held at vctrl by the amplifier
xmsup vctrl upb xup vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt so that it conducts down to vctrl = 0.45 V
xmsupi vbuf up xup vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same size as the output switch, equal drop
xmsdn vctrl dn xdn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt so that it conducts up to vctrl = 1.35 V
xmsdni vbuf dnb xdn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same size as the output switch

* unity-gain amplifier, complementary inputs, folded cascode
xmapt ptail ib_ugb vdda vdda sky130_fd_pr__pfet_01v8 w=28 l=2 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32 ; 10 uA pmos tail
xmap1 b1 vctrl ptail ptail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 ; pmos pair covers the low half, 10 um2 each for offset
xmap2 b2 vbuf ptail ptail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 ; pmos pair
xmant ntail nbu vssa vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 10 uA nmos tail
xman1 a1 vctrl ntail vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 ; nmos pair covers the high half, 10 um2 each for offset
xman2 a2 vbuf ntail vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 ; nmos pair
xmat1 a1 ib_ugb vdda vdda sky130_fd_pr__pfet_01v8 w=42 l=2 nf=6 ad=12.18 as=12.18 pd=87.48 ps=87.48 ; 15 uA fold source
xmat2 a2 ib_ugb vdda vdda sky130_fd_pr__pfet_01v8 w=42 l=2 nf=6 ad=12.18 as=12.18 pd=87.48 ps=87.48 ; 15 uA fold source
xmac1 x1 vbpc a1 vdda sky130_fd_pr__pfet_01v8_lvt w=42 l=0.5 nf=6 ad=12.18 as=12.18 pd=87.48 ps=87.48 ; cascode at the pump's density
xmac2 vbuf vbpc a2 vdda sky130_fd_pr__pfet_01v8_lvt w=42 l=0.5 nf=6 ad=12.18 as=12.18 pd=87.48 ps=87.48 ; cascode
xmbc1 x1 vbnc b1 vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; cascode at the pump's density
xmbc2 vbuf vbnc b2 vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; cascode
xmbm1 b1 x1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; wide-swing mirror, 15 uA
xmbm2 b2 x1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; wide-swing mirror
xcbuf vbuf vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; absorbs the switch transients, dominant pole

* proportional capacitor and its reset gate
xcprop vctrl vint sky130_fd_pr__cap_mim_m3_1 w=21.25 l=21.25 ; 0.92 pF, with 0.55 pF of parasitics on vctrl gives 12.5 kohm at tt, bottom plate on vint

* reset drivers
* The pass gate delays rst by about one inverter, as nocg delays rstb, so that rsn and rsp
* switch together. A skew between them lets the dummies miss the channel charge.
xmrbdn rstd vdda rst vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; always-on pass gate, sized to match the rstb inverter in nocg
xmrbdp rstd vssa rst vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; always-on pass gate
xmrb1n rst1 rstd vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; fanout 5 into the final stage
xmrb1p rst1 rstd vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmrb2n rsn rst1 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64 ; about 0.5 pF of reset gates, fast edges leave more of the pulse for settling
xmrb2p rsn rst1 vdda vdda sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=16 ad=18.56 as=18.56 pd=137.28 ps=137.28
xmrb3n rstb1 rstb vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; same chain for the complement
xmrb3p rstb1 rstb vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmrb4n rsp rstb1 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64 ; same as the rsn driver
xmrb4p rsp rstb1 vdda vdda sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=16 ad=18.56 as=18.56 pd=137.28 ps=137.28

* reset gate and its dummies
* The gate is at its weakest between 0.9 and 1.05 V, where both devices have little overdrive.
* Its size settles C_prop to 1% within the reset pulse at ss_hot over vctrl = 0.6 to 1.2 V.
xmrstn vctrl rsn vint vssa sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=34.8 as=34.8 pd=253.92 ps=253.92 ; lvt, carries the reset below 0.9 V
xmrstp vctrl rsp vint vdda sky130_fd_pr__pfet_01v8 w=168 l=0.15 nf=24 ad=48.72 as=48.72 pd=349.92 ps=349.92 ; carries it above 1 V, 1.4 times the nmos so that the junction leakage cancels
xmdcn vctrl rsp vctrl vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96 ; half-size dummy, takes back the channel charge
xmdcp vctrl rsn vctrl vdda sky130_fd_pr__pfet_01v8 w=84 l=0.15 nf=12 ad=24.36 as=24.36 pd=174.96 ps=174.96 ; half-size dummy
xmdin vint rsp vint vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96 ; half-size dummy, keeps vint's charge across the reset
xmdip vint rsn vint vdda sky130_fd_pr__pfet_01v8 w=84 l=0.15 nf=12 ad=24.36 as=24.36 pd=174.96 ps=174.96 ; half-size dummy

.ends pump
