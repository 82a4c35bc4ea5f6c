* Dual-modulus 2/3 divider cell
.subckt dmc23 vdda vssa fin p mod_in fout mod_out

* Every PMOS on a dynamic node is hvt. pfet_01v8 at minimum length leaks enough at ff
* and 125 C to upset a held node within one cycle of the slow cells.

* count flip-flop, fout = nor(fout, swallow)
xcount_pa count_p1 fout vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x min, stack of three charges x in half a period
xcount_pb count_p2 swallow count_p1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; same as the stack
xcount_pclk count_x fin count_p2 vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; hvt, next to x so the stack shares no charge into x
xcount_na count_x fout vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, parallel pull-down
xcount_nb count_x swallow vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, parallel pull-down
xcount_pre count_y fin vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum hvt, precharges a small node without leaking it
xcount_eval count_y count_x count_n1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x min so y falls before x can change
xcount_evalclk count_n1 fin vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; matches the evaluate device
xcount_outp fout count_y vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; drives the next cell clock, about 15 fF, hvt holds the level at 125 C
xcount_outclk fout fin count_n2 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; next to the output to limit charge sharing
xcount_outn count_n2 count_y vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches the clock device

* swallow flip-flop, swallow = fout and mod_in and p
xswallow_pen swallow_p1 enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 4x min, the stack of three must charge x in half a 1.5 GHz cycle at ss and -40 C
xswallow_pf swallow_p2 fout_b swallow_p1 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; same as the stack
xswallow_pclk swallow_x fin swallow_p2 vdda sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; hvt, next to x against charge sharing, same as the stack
xswallow_nf swallow_x fout_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, parallel pull-down
xswallow_nen swallow_x enable_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, parallel pull-down
xswallow_pre swallow_y fin vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum hvt, precharges a small node without leaking it
xswallow_eval swallow_y swallow_x swallow_n1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x min so y falls before x can change
xswallow_evalclk swallow_n1 fin vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; matches the evaluate device
xswallow_outp swallow swallow_y vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load of two gates, hvt holds the level at 125 C
xswallow_outclk swallow fin swallow_n2 vssa sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; next to the output to limit charge sharing
xswallow_outn swallow_n2 swallow_y vssa vssa sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; matches the clock device

* mod flip-flop, mod_b = nand(mod_in, fout)
xmod_pm mod_p1 mod_in vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x min, parallel branch
xmod_pf mod_p1 fout vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x min, parallel branch
xmod_pclk mod_x fin mod_p1 vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; hvt, next to x against charge sharing
xmod_nm mod_x mod_in mod_n0 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x min, series pair
xmod_nf mod_n0 fout vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x min, series pair
xmod_pre mod_y fin vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum hvt, precharges a small node without leaking it
xmod_eval mod_y mod_x mod_n1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x min so y falls before x can change
xmod_evalclk mod_n1 fin vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; matches the evaluate device
xmod_outp mod_b mod_y vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the output inverter only, hvt holds the level at 125 C
xmod_outclk mod_b fin mod_n2 vssa sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; next to the output to limit charge sharing
xmod_outn mod_n2 mod_y vssa vssa sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; matches the clock device

* fout complement
xfinv_p fout_b fout vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; light load, 2x min for a balanced edge
xfinv_n fout_b fout vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* swallow enable, enable_b = nand(mod_in, p)
xen_pm enable_b mod_in vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, the falling edge sets the timing
xen_pp enable_b p vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static input
xen_nm enable_b mod_in en_n0 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x min, series pair on the critical path
xen_np en_n0 p vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x min, series pair

* mod output
xmout_p mod_out mod_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; drives the previous cell or divctl and its wire, about 8 fF
xmout_n mod_out mod_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; 1.5x min

* wire load
cw_fin fin vssa 3f
cw_fout fout vssa 3f
cw_mod_in mod_in vssa 2f
cw_mod_out mod_out vssa 3f
cw_p p vssa 1f
cw_fout_b fout_b vssa 1f
cw_enable_b enable_b vssa 1f
cw_count_x count_x vssa 1f
cw_count_y count_y vssa 1f
cw_swallow swallow vssa 1f
cw_swallow_x swallow_x vssa 1f
cw_swallow_y swallow_y vssa 1f
cw_mod_x mod_x vssa 1f
cw_mod_y mod_y vssa 1f
cw_mod_b mod_b vssa 1f
.ends dmc23
