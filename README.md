# pll: integer-N clock generator for SKY130

pll multiplies a 50 MHz crystal clock by N = 12 to 16 and delivers 600 to 800 MHz, at 1.8 V ± 5%
from -40 to 125 °C, on the SKY130 process. It is a type-II charge-pump loop whose zero comes from
a switched capacitor instead of a resistor: C_prop sits between vctrl and vint and is shorted once
a reference period, so R_eq = 1/(C_prop·f_ref). The pump's unit current comes from a
switched-capacitor reference (I_u = V_ref·C_ref·f_ref), so I_CP·R_eq is a capacitor ratio and a
tap ratio, and the loop dynamics rest on the crystal rather than on a resistor's corner.

The analog core is a set of hand-written SPICE subcircuits on the PDK's devices in `circuits/`,
one block a file. A controller on ref_clk (`rtl/`, synthesisable SystemVerilog) holds the APB
registers, brings the loop from reset to lock by itself and watches the lock. A real-number
SystemVerilog model of every analog block (`model/`) takes its parameters from the transistor
blocks at each corner and runs with the controller for calibration, temperature ramps and step
responses.

```
              APB (pclk = ref_clk)
                     │
        ┌────────────▼──────────────────────────────────────────────────┐
        │ pll_ctrl: registers, sequencer, fb_clk counter, lock detector │◄──────────────┐
        └────────────┬──────────────────────────────────────────────────┘               │
                     │ pd, pre_en, pre_sel, cp_en, band, icp, kv, cint_sel,              │
                     │ div_p, div_ext, out_en, bypass                                    │
                     ▼                                                                   │
 ref_clk ─► nocg ──ref_pfd──► pfd ─up/dn─► pump ──vctrl──► vccs ─vbp/vbn─► ring ─► obuf ─► clk_out
             │ rst, phi1/2     ▲            │ C_prop            ▲            band      │
             ├─► bias (SC I_u) │            │ (reset switch)    │ kv                  │ clk_vco
             └─► pump          │            vint ─► cint        │                     ▼
                               └─────────── fb_clk ◄──────────────── divider (4 × dmc23 + divctl)
 vset ─► vctrl, vint (precharge and calibration voltages)
```

## Start-up and operation

After reset the controller holds the core in power-down only while enable (CTRL[0]) is low; it is
set at reset, so the sequence below starts by itself. Times are in reference cycles (20 ns).

| State (STATUS[19:16]) | Name | Length | What happens |
|---|---|---|---|
| 0, 1 | reset, off | until enabled | pd high, output gated |
| 2 | precharge | 256 | vset drives vctrl and vint to 0.90 V |
| 3, 4 | band settle, band count | 32 + 512 a band | bands tried from 0 upward at 0.90 V; fb_clk edges counted against the target of 512 |
| 5, 6 | low settle, low count | 256 + 512 | chosen band at vctrl = 0.75 V |
| 7, 8 | high settle, high count | 256 + 512 | chosen band at vctrl = 1.05 V |
| 9 | hold | 256 | back to 0.90 V; icp is trimmed from the two counts |
| 10 | close | 1 | vset released |
| 11 | acquire | 64-cycle windows | pump enabled; four windows in a row with exactly 64 fb_clk edges give lock |
| 12 | locked | 64-cycle windows | out_en set; any window with a different count is loss of lock |
| 13 | gate | 1 | out_en dropped before anything else moves, then back to precharge |
| 14 | cal_fail | until a restart | the target lies outside the chosen band's 0.75 to 1.05 V window; output stays gated |

The search stops at the first band whose count at 0.90 V reaches the target and steps back one
band when the band below is nearer. The trim picks the largest icp with
(2·icp + 7)·(count_high - count_low) ≤ 2·TRIM_TARGET (614), which holds I_CP·K_VCO/N near its
design value. With the model's typical parameters, reset to lock takes about
2305 + 544·(bands tried) + 64·(lock windows) reference cycles, 4005 cycles (80 µs) at N = 12 and
5573 cycles (111 µs) at N = 16 (logic bench, model defaults).

Any accepted write to DIVIDE, BAND, PUMP or ANALOG restarts the sequence from precharge with the
output gated first. New kv and cint_sel codes and the divide ratio reach the core only while
out_en is low. out_en gates only the oscillator path; bypass (CTRL[1]) passes ref_clk to clk_out
whatever the controller's state, including during calibration and with cal_fail set.

## Registers

APB3 on ref_clk, pready always high, byte addresses. The first access can start two cycles after
rst_n rises. A write to a read-only or unmapped address, or of N outside 12 to 16, is refused
with pslverr and changes nothing.

| Address | Name | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0x00 | CTRL | [0] enable, [1] bypass | 0x1 | enable runs the sequence; bypass selects ref_clk on clk_out |
| 0x04 | DIVIDE | [4:0] N | 16 | 12 to 16 |
| 0x08 | BAND | [2:0] band, [8] override | 0x000 | override skips the search and uses band |
| 0x0C | PUMP | [2:0] icp, [8] override | 0x000 | override skips the trim and uses icp; I_CP = (4 + icp)·I_u |
| 0x10 | ANALOG | [0] cint_sel, [5:4] kv | 0x20 | cint_sel adds the 12 pF segment to C_int; kv sets the vccs gain |
| 0x14 | STATUS | [0] lock, [1] cal_fail, [2] calibrating, [6:4] band, [10:8] icp, [19:16] state | read only | band and icp in use |
| 0x18 | COUNTS | [11:0] count at 0.75 V, [27:16] count at 1.05 V | read only | last calibration counts over 512 cycles |

## Results

The pump, its switch network and C_prop are drawn, and every bench that holds the pump runs on
its extracted layout (capacitance only). The other blocks are schematics with estimated wire
loads, and the model rows come from the real-number model with parameters measured on those
netlists at the corner. The Source column says which. Limits are the specification's; project
rows are marked. Each figure names its run: lead.* runs are single benches at one corner,
`signoff sim signoff/pll.toml BENCH --corner C` (or `signoff/pump.toml`); CI is the whole
`make test` on a clean clone. The rows of the
noise and flow benches are not built yet and stand in `signoff/pending` with every row not met.

| Row | Figure (worst, where) | Limit | Source | Bench | Status |
|---|---|---|---|---|---|
| range_low | 536.1 MHz, ff_cold -40 °C | 600 MHz or less | schematic | vco | met |
| range_high | 906.4 MHz, ss_hot 125 °C | 800 MHz or more | schematic | vco | met |
| band_overlap | 9.85%, ff_cold 125 °C | 3% or more | schematic | vco | met |
| cal_low (project) | 662.1 MHz, ff_cold -40 °C (463.6 tt, 340.3 ss_hot) | 600 MHz or less | schematic | vco | pending |
| cal_high (project) | 855.4 MHz, ss_hot -40 °C | 800 MHz or more | schematic | vco | met |
| cal_overlap (project) | 1.66%, ff_cold 125 °C (2.88% ss_hot, 3.55% tt) | 3% or more | schematic | vco | pending |
| divider_count (project) | 0 at every corner and both temperature ends | 0 | schematic | divider | met |
| static_phase | 33.4 ps at ss_hot (28.4 tt, 28.4 ff_cold) | 150 ps or less | extracted pump | pump | met |
| static_phase_mismatch | 132.5 ps in sample 3 (20 samples from 20.7 to 132.5) | 150 ps or less | extracted pump | pump, 20 samples at tt | met |
| pump_static_phase (signoff/pump.toml) | 84.6 ps at ff_cold (75.3 tt, 43.5 ss_hot) | 150 ps or less | extracted pump | pump_cell | met |
| reference_spur | -51.3 dBc at ff_cold (-53.8 tt, -70.9 ss_hot) | -35 dBc or less | extracted pump | spur | met |
| kvco (project) | 421.3 MHz/V ss_hot to 815.0 MHz/V ff_cold (605.4 tt) | 279 to 913 MHz/V | schematic | spur | met |
| leakage (project) | 0.135 nA at ss_hot (0.008 tt, 0.005 ff_cold) | 0.5 nA or less | extracted pump | spur | met |
| lock_step | 1158.0 ps at ff_cold (1238.4 tt, 1237.3 ss_hot) | 1000 ps or more | extracted pump | loop | met |
| lock_typical | 100.8 ps | 150 ps or less | extracted pump | loop, tt | met |
| lock_corners | 100.8 ps at tt (87.6 ss_hot, 20.3 ff_cold) | 150 ps or less | extracted pump | loop | met |
| lock_count | 0 at every corner | 0 | extracted pump | loop | met |
| lock_correction | 1 at every corner | 1 | extracted pump | loop | met |
| power | 2.32 mW at tt, 800 MHz | 14 mW or less | extracted pump | loop, tt | met |
| model_agreement | 12.2% at ff_cold (10.0 tt, 6.2 ss_hot) | 20% or less | extracted pump and model | loop | met |
| loop_gain_agreement (project) | 32.6% at ff_cold (19.6 tt, 14.2 ss_hot) | 20% or less | extracted pump and model | loop | pending |
| bandwidth_low | 1.365 MHz at tt (1.368 ss_hot, 1.506 ff_cold) | 1 MHz or more | model | model | met |
| bandwidth_high | 1.80 MHz at ff_cold (1.56 tt, 1.47 ss_hot) | 2 MHz or less | model | model | met |
| phase_margin | 65.0° at ss_hot (65.1 tt, 66.7 ff_cold) | 50° or more | model | model | met |
| ramp_band_changes | 0 at every corner | 0 | model | model | met |
| ramp_lock_losses | 6 at ff_cold (N = 12 and 13 set cal_fail), 0 at tt and ss_hot | 0 | model | model | pending |
| ramp_control_margin | 96.9 mV at ss_hot (185.9 tt, 156.4 ff_cold) | 0 mV or more | model | model | met |
| cal_fmax (project) | 946.3 MHz at ff_cold (889.9 tt, 842.8 ss_hot) | 1250 MHz or less | model | model | met |
| logic_failures | 0 | 0 | RTL and model | logic | met |
| logic_unknown_outputs | 0 | 0 | RTL | logic | met |
| logic_unreachable_flagged | 1 | 1 | RTL and model | logic | met |

The figures above come from the whole CI run of commit e055aaa (`make test` on a clean clone,
55.5 minutes: the spec group of signoff/pll.toml 48.5 minutes, its faults 6.7 minutes, with
signoff/pump.toml beside it). "Extracted pump" means the pump's extracted layout with every
other block a schematic; the model rows use parameters measured on the same netlists. Signoff's
own table (spec/table.md) words these rows as met or missed "on the schematic"; the Source
column here names the netlists that each bench ran.

The loop bench locks from the controller's own codes: band 4 and icp 1 at tt, band 7 and icp 4
at ss_hot, band 0 and icp 0 at ff_cold. Its wall time in the CI run was 26.8 min at tt, 23.2 min
at ss_hot and 32.8 min at ff_cold, the longest run of the whole run.

![Tuning curves at tt](doc/plots/tuning_tt.png)
![Lock transient at tt](doc/plots/lock_tt.png)

The plots are made by `make plots` (tools/plot_tuning.py and tools/plot_lock.py) from the run
folders of the last whole run.

## Blocks

| Block | Design | Supply current (tt) |
|---|---|---|
| nocg | Inverter chain from ref_clk: rst 0.17 to 0.60 ns, ref_pfd 2.2 ns, phi1 and phi2 non-overlapping | 23 µA |
| bias | Switched-capacitor reference I_u = V_ref·C_ref·f_ref (2.87 µA, C_ref 0.1 pF MIM), resistor-based 10 µA for the amplifier and the oscillator base | 32 µA |
| pfd | Nine-gate NOR three-state detector with a delayed reset and skewed output drivers | 21 µA |
| pump | Cascode pump, I_CP = (4 + icp)·I_u from 100 µm² PMOS and 16 µm² NMOS units, switched legs steered to vctrl or vbuf, complementary-input unity-gain amplifier, C_prop 0.916 pF and its reset gate (n 120 µm, p 168 µm, with dummies). Drawn, see below | 201 µA |
| cint | 36 pF MIM, 12 pF segment held at vint by a follower while off | 4.7 µA |
| vset | res_high_po ladder and T-switches for 0.75, 0.90 and 1.05 V | 3.6 µA |
| vccs | Degenerated nfet_01v8_lvt input, kv bits on the degeneration, base current | 263 µA |
| ring | Three current-starved stages, 3-bit MIM band on each stage | 376 µA |
| obuf | Phase receivers, synchronised glitch-free gate and bypass select, clk_out driver | 338 µA |
| dmc23 | TSPC 2/3 cell, hvt PMOS on dynamic nodes | 81 µA for four cells |
| divctl | Range extension for N = 12 to 16 and the fb_clk latch | included above |
| pll_ctrl | Registers, sequencer, fb_clk Gray counter and crossing, lock detector | 843 sky130_fd_sc_hd cells, 180 flip-flops (Yosys and abc, not the OpenROAD flow) |

The currents are from the block benches at tt (vco bench at 808 MHz and divider at 800 MHz on
the schematic; the pump's 201 µA from the pump cell bench on the extracted pump, run
lead.cell_tt; the other detector-side blocks from the pump bench before the pump was drawn).

## Pump layout

The pump, its switch network and C_prop are drawn by `layout/pump.tcl`, a Magic script that
places the PDK's device generators in rows and joins each terminal to a straight metal3 track in
the channel beside its row, with metal4 trunks on the left. Every transistor sits in its own
guard ring. The 100 µm² source units and their cascodes share one interdigitated row, the sinks
and theirs another, each with the reference units among the leg units and a dummy at each end,
and the amplifier's input pairs are split ABBA between dummies. C_prop (cap_mim_m3_1,
21.25 µm square, top plate on vctrl) and the 10 µm buffer MIM form the bottom row. Ports are
labelled on metal4 in the top cell.

The tracks of a channel are ordered so that the supply tracks lie between the down-going and the
up-going groups, and the steered nodes xup and xdn get 2 µm gaps. A few femtofarads from xup to
a switching gate line moved the static phase error by 150 ps in the first layout.

| Figure | Value | Run |
|---|---|---|
| Area | 53,415 µm² (178 by 299 µm) | `signoff run signoff/pump.toml --only drc,lvs,pex` |
| DRC | no violation (KLayout deck and Magic) | same |
| LVS | 115 devices and 15 ports match | same |
| Wiring capacitance | 2794 fF in all, 224 fF on vctrl of which 114 fF to vint | same, extracted layout (capacitance only) |

The 114 fF from vctrl to vint is reset with C_prop and acts as 12% more C_prop; the model reads
1.03 pF at tt. Every bench of `signoff/pll.toml` that holds the pump runs on this extracted
netlist, and `signoff/pump.toml` judges the drawn pump alone (pump_static_phase).

![Pump layout](doc/plots/pump_layout.png)

## Model

Each analog block has a model in `model/` written as its equations: the detector's delays,
the pump's up and down currents for each icp code with the leakage of vctrl and vint, the
switched-capacitor filter as charges moved by rst between C_prop, the parasitic capacitance on
vctrl and C_int, vset's levels and resistance, the oscillator's frequency as a function of vctrl,
band, kv and temperature, and the divider. `tools/characterise.py` measures every parameter on the
transistor blocks at the corner (through signoff's header and netlist) and at both temperature
ends where the oscillator needs them, so no committed parameter file feeds a corner bench.

## Set-up and use

You need the machine's tools on PATH: ngspice 45, Verilator 5, Icarus Verilog, Yosys, Magic,
`signoff` and the sky130A PDK under `$PDK_ROOT`. `signoff` is the project's sign-off command and is not part
of this repository. Only a run that ends in `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`.

Run the closed loop at the typical corner and print its figures (this also creates the Python
environment in `build/venv`):

    make loop

Draw the pump (writes `build/layout/pump.gds`, which both configurations read) and render
`doc/plots/pump_layout.png` from it:

    make layout
    make layout-plot

Run the unit tests, the layout, then the whole sign-off runs of `signoff/pump.toml` and
`signoff/pll.toml`, the pending list and each bench's wall time, as CI does:

    make test

`.ci/run` installs what is missing (Debian packages and the Python packages in
`requirements.txt`) and then runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One subcircuit a block; `divider.spice` and `pll_core.spice` only instantiate blocks |
| `rtl/` | Controller: `pll_ctrl` (top), registers, sequencer, fb_clk counter, Gray-code crossing, lock detector, reset synchroniser |
| `model/` | Real-number model of each analog block, the core `pll_model` and the top `pll` with the controller |
| `tb/` | Logic testbenches (Verilator and Icarus) and the model harnesses |
| `benches/` | Command benches (`vco`, `pump`, `spur`, `loop`, `model`, `divider`, `logic`, and `pump_cell` for the drawn pump alone) and their plain decks; `debug/` holds the behavioural stand-ins |
| `layout/` | `pump.tcl`, the Magic script that draws the pump, C_prop and the reset switches from the PDK's device generators |
| `tools/` | Measurement code, ngspice and model runners, characterisation, loop figures and plot scripts |
| `tests/` | Unit tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | `pll.toml` (the loop), `pump.toml` (the drawn pump alone), the locked limits and `pending` |
| `doc/` | Design review, failure notes and plots |
