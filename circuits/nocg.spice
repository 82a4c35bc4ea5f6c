* Reset pulse and reference phase generator
.subckt nocg vdda vssa ref_clk ref_pfd rst rstb phi1 phi2

* input buffer
xmn_in clk_b ref_clk vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong NMOS lowers the trip point so rst starts early
xmp_in clk_b ref_clk vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; keeps ref_clk load well inside its budget
xmn_buf clk clk_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the chain head and the phi1 gate
xmp_buf clk clk_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2x NMOS width for equal edges

* delay chain
xmn_d1 delay1 clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum length, short step between taps
xmp_d1 delay1 clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4x NMOS width for equal edges
xmn_d2 delay2 delay1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets the reset width with less corner spread than a MIM load
xmp_d2 delay2 delay1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4x NMOS width for equal edges
xmn_d3 delay3 delay2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum length, short step between taps
xmp_d3 delay3 delay2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4x NMOS width for equal edges
xmn_d4 delay4 delay3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel places the phi1 rise after the reset pulse
xmp_d4 delay4 delay3 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4x NMOS width for equal edges
xmn_d5 delay5 delay4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets the phi2 rise after the ref_clk fall
xmp_d5 delay5 delay4 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4x NMOS width for equal edges
xmn_d6 delay6 delay5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 1 um channel, bulk of the 2 ns reference delay
xmp_d6 delay6 delay5 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4x NMOS width for equal edges
xmn_d7 delay7 delay6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel, reference delay
xmp_d7 delay7 delay6 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4x NMOS width for equal edges
xmn_d8 delay8 delay7 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel, trims the reference delay
xmp_d8 delay8 delay7 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4x NMOS width for equal edges

* reset pulse, high from the clk_b fall to the delay2 rise
xmn_rst_a rst clk_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pull-down, holds rst low while ref_clk is low
xmn_rst_b rst delay2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pull-down, ends the pulse with delay2
xmp_rst_a rst_pull clk_b vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; series pair drives the reset switch gates and rstb to the rail
xmp_rst_b rst delay2 rst_pull vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; series pair drives the reset switch gates and rstb to the rail
xmn_rstb rstb rst vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives 20 fF of switch gate
xmp_rstb rstb rst vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2x NMOS width for equal edges

* reference phases, phi1 while ref_clk is high, phi2 while it is low
xmn_p1_a phi1_b clk phi1_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x width for the series stack
xmn_p1_b phi1_stack delay4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x width for the series stack
xmp_p1_a phi1_b clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; matches the stacked NMOS
xmp_p1_b phi1_b delay4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; matches the stacked NMOS
xmn_p1 phi1 phi1_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the bias switch gates and wire
xmp_p1 phi1 phi1_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2x NMOS width for equal edges
xmn_p2_a phi2_b clk_b phi2_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x width for the series stack
xmn_p2_b phi2_stack delay5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x width for the series stack
xmp_p2_a phi2_b clk_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; matches the stacked NMOS
xmp_p2_b phi2_b delay5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; matches the stacked NMOS
xmn_p2 phi2 phi2_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the bias switch gates and wire
xmp_p2 phi2 phi2_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2x NMOS width for equal edges

* delayed reference
xmn_pfd_a pfd_b delay8 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; light load on the last chain stage
xmp_pfd_a pfd_b delay8 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4x NMOS width for equal edges
xmn_pfd_b ref_pfd pfd_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the detector input and wire
xmp_pfd_b ref_pfd pfd_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2x NMOS width for equal edges

* wire load estimates
cw_ref_clk ref_clk vssa 2f
cw_clk_b clk_b vssa 2f
cw_clk clk vssa 2f
cw_delay1 delay1 vssa 2f
cw_delay2 delay2 vssa 2f
cw_delay3 delay3 vssa 2f
cw_delay4 delay4 vssa 2f
cw_delay5 delay5 vssa 2f
cw_delay6 delay6 vssa 2f
cw_delay7 delay7 vssa 2f
cw_delay8 delay8 vssa 2f
cw_rst_pull rst_pull vssa 2f
cw_phi1_b phi1_b vssa 2f
cw_phi2_b phi2_b vssa 2f
cw_pfd_b pfd_b vssa 2f
cw_phi1_stack phi1_stack vssa 1f
cw_phi2_stack phi2_stack vssa 1f
cw_rst rst vssa 5f
cw_rstb rstb vssa 5f
cw_phi1 phi1 vssa 5f
cw_phi2 phi2 vssa 5f
cw_ref_pfd ref_pfd vssa 5f
.ends nocg
