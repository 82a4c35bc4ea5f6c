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

## Results

Every bench that holds the pump runs on its extracted layout (capacitance only), and the other
blocks are schematics with estimated wire loads. Model rows come from the real-number model
with parameters measured on those netlists at the corner. The Source column says which. Limits
are the specification's, and project rows are marked. Each figure names its run: lead.* runs
are single benches at one corner, `signoff sim signoff/pll.toml BENCH --corner C` (or
`signoff/pump.toml`), and CI is the whole `make test` on a clean clone.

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

The figures above come from the whole CI run of commit e055aaa (55.5 minutes). The benches
added since give the following. The whole CI run of commit e8d020f had not finished when this
was written, so its loop, model, noise and spur figures are read from its run folders and the
others from single runs.

| Row | Figure (worst, where) | Limit | Source | Bench, run | Status |
|---|---|---|---|---|---|
| jitter | 11.19 ps at ff_cold (11.10 tt, 9.99 ss_hot) | 15 ps or less | estimate, schematic ring and vccs, model loop | noise, CI e8d020f | met |
| jitter_typical (stretch) | 11.10 ps at tt | 11 ps or less | estimate | noise, CI e8d020f | missed (stretch) |
| flow_violations | 0 | 0 | routed controller | flow, lead.flow | met |
| slack_slow | 0.344 ns (hold) | 0 ns or more | routed controller, ss 100 °C 1.60 V, 5% derate | flow, lead.flow | met |
| slack_fast | 0.153 ns (hold) | 0 ns or more | routed controller, ff -40 °C 1.95 V, 5% derate | flow, lead.flow | met |
| flow_derate | 5% | 5% or more | routed controller | flow, lead.flow | met |
| gate_min_pulse (project) | 0.587 ns at ff_cold (0.594 tt) | 0.5 ns or more | schematic | gate, lead.gate8_* | met |
| bypass (project) | 0 failed checks of 5 | 0 | schematic | gate, lead.gate8_* | met |
| duty_cycle (stretch) | 49.69 and 52.92% in two samples; 47.85 to 53.19% over 20 | 47 to 53% | schematic | duty, lead.duty8 and lead.duty_mc20 | missed in 1 of 20 (stretch) |
| model_agreement | 10.0% at tt, 6.3% at ss_hot | 20% or less | extracted pump and model | loop, CI e8d020f | met at both |
| loop_gain_agreement (project) | 20.24% at tt, 14.27% at ss_hot | 20% or less | extracted pump and model | loop, CI e8d020f | pending |

The loop bench locks from the controller's own codes: band 4 and icp 1 at tt, band 7 and icp 4
at ss_hot, band 0 and icp 0 at ff_cold. In the CI run of e8d020f it took 36.1 minutes at tt
and 32.1 at ss_hot, and the whole run did not fit the hour (`signoff/pending`, ci_time).

![Tuning curves at tt](doc/plots/tuning_tt.png)
![Lock transient at tt](doc/plots/lock_tt.png)

![Phase noise at tt](doc/plots/phase_noise.png)

The plots are made by `make plots` (tools/plot_tuning.py, tools/plot_lock.py and
tools/plot_noise.py) from the run folders of the last whole run; the phase noise plot is from
run lead.noise_tt.

## Set-up and use

You need the machine's tools on PATH: ngspice 45, Verilator 5, Icarus Verilog, Yosys, Magic,
`signoff` and the sky130A PDK under `$PDK_ROOT`. `signoff` is the project's sign-off command and is not part
of this repository. Only a run that ends in `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`.

Run the closed loop at the typical corner, its settling run with the oscillator and divider
stand-in and then its transistor run, and print its figures (this also creates the Python
environment in `build/venv`):

    make loop

Draw the pump (writes `build/layout/pump.gds`, which both configurations read) and render
`doc/plots/pump_layout.png` from it:

    make layout
    make layout-plot

Run the unit tests, the layout, then the whole sign-off runs of `signoff/pump.toml` and
`signoff/pll.toml` one after the other, the pending list, and each bench run's wall and CPU
minutes with the totals and the whole run's wall time, as CI does:

    make test

`make flow` runs the controller through the stock OpenROAD flow alone, as the flow bench of CI
does. Three runs are outside CI, and their figures are recorded in `doc/crossings.rst`: the
whole core on transistors for 60 reference cycles at every corner (`make loop-full`, about 22
to 29 CPU-minutes a corner), the loop from a 1.25 ns lead at tt (`make lead-step`), and each
block's shortest bench at the crossings of process, supply, temperature and passives
(`make crossings`).

`.ci/run` installs what is missing (Debian packages and the Python packages in
`requirements.txt`) and then runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One subcircuit a block; `divider.spice` and `pll_core.spice` only instantiate blocks |
| `rtl/` | Controller: `pll_ctrl` (top), registers, sequencer, fb_clk counter, Gray-code crossing, lock detector, reset synchroniser |
| `model/` | Real-number model of each analog block, the core `pll_model` and the top `pll` with the controller |
| `tb/` | Logic testbenches (Verilator and Icarus) and the model harnesses |
| `benches/` | Command benches (`vco`, `pump`, `spur`, `loop`, `model`, `proportional`, `noise`, `gate`, `duty`, `divider`, `logic`, `flow`, and `pump_cell` for the drawn pump alone), their plain decks, the loop's settling deck and its oscillator and divider stand-in, and `extra.toml` for the runs outside CI (`loop_full`, `loop_lead`, the crossings); `debug/` holds the behavioural stand-ins used while the first loop was built |
| `flow/` | The controller through the stock OpenROAD flow (sky130hd): `run.sh`, `config.mk`, `constraint.sdc` and the timing script for one corner |
| `layout/` | `pump.tcl`, the Magic script that draws the pump, C_prop and the reset switches from the PDK's device generators |
| `tools/` | Measurement code, ngspice and model runners, characterisation, loop figures, the noise budget, the datasheet table, the usage record of a run (`timed.py`) and its table (`bench_times.py`), and plot scripts |
| `tests/` | Unit tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | `pll.toml` (the loop), `pump.toml` (the drawn pump alone), the locked limits and `pending` |
| `doc/` | Datasheet, integration guide, runs outside CI, design review, failure notes and plots |
