# pll: integer-N clock generator for SKY130

pll multiplies a 50 MHz crystal clock by N = 12 to 16 and delivers 600 to 800 MHz, at 1.8 V ± 5%
from -40 to 125 °C, on the SKY130 process. It is a type-II charge-pump loop whose zero comes from
a switched capacitor instead of a resistor: C_prop sits between vctrl and vint and is shorted once
a reference period, so R_eq = 1/(C_prop·f_ref). The pump's unit current comes from a
switched-capacitor reference (I_u = V_ref·C_ref·f_ref), so I_CP·R_eq is a capacitor ratio and a
tap ratio, and the loop dynamics rest on the crystal rather than on a resistor's corner.

Every block is a hand-written SPICE subcircuit on the PDK's devices in `circuits/`, one block a
file. The start-up sequencer, register block and real-number model are not built yet
(`signoff/pending` lists them).

```
 ref_clk ─► nocg ──ref_pfd──► pfd ─up/dn─► pump ──vctrl──► vccs ─vbp/vbn─► ring ─► obuf ─► clk_out
             │ rst, phi1/2     ▲            │ C_prop            ▲            band      │
             ├─► bias (SC I_u) │            │ (reset switch)    │ kv                  │ clk_vco
             └─► pump          │            vint ─► cint        │                     ▼
                               └──────────── fb_clk ◄──────────────── divider (4 × dmc23 + divctl)
 vset ─► vctrl, vint (precharge and trim voltages)
```

## Results

All figures come from the schematic (no layout is drawn yet) and were made by one whole
`signoff run signoff/pll.toml` of commit ffe5432 on 2026-12-21 (the CI command
`make test` on a clean clone), except where the run is named. Limits are the specification's; the
rows of the model, noise, spur, logic and flow are not built yet and stand in `signoff/pending`.

| Row | Figure | Limit | Bench and corners | Status |
|---|---|---|---|---|
| range_low | 535.1 MHz at ff_cold -40 °C (worst) | 600 MHz or less | vco, 3 corners at -40 and 125 °C | met |
| range_high | 906.6 MHz at ss_hot 125 °C (worst) | 800 MHz or more | vco | met |
| band_overlap | 9.76% at ff_cold 125 °C | 3% or more | vco | met |
| cal_low (project) | 661.9 MHz at ff_cold -40 °C | 600 MHz or less | vco | pending |
| cal_high (project) | 855.3 MHz at ss_hot -40 °C | 800 MHz or more | vco | met |
| cal_overlap (project) | 1.67% at ff_cold 125 °C | 3% or more | vco | pending |
| static_phase | 57.0 ps at tt (21.5 at ss_hot, 40.1 at ff_cold) | 150 ps or less | pump, 3 corners | met |
| static_phase_mismatch | 183.6 ps, 2 of 20 samples above 150 ps | 150 ps or less | pump, 20 samples at tt | pending |
| lock_step | 1251 ps at tt (1248.6 at ss_hot, 1258.4 at ff_cold) | 1000 ps or more | loop, 3 corners | met |
| lock_typical | 1.85 ps | 150 ps or less | loop, tt | met |
| lock_corners | 18.1 ps at ss_hot (10.8 at ff_cold) | 150 ps or less | loop, 3 corners | met |
| lock_count | 0 at every corner | 0 | loop | met |
| lock_correction | 1 at every corner | 1 | loop | met |
| power | 2.18 mW at tt, 800 MHz | 14 mW or less | loop, tt | met |

The oscillator gain at kv = 10 is 659 MHz/V at tt -40 °C, 558 at tt 125 °C, 420 to 530 at ss_hot
and 746 to 818 at ff_cold (vco bench, kvco_mhz_per_v). In the loop bench the band search picked
band 4 at tt (vctrl 0.917 V), band 7 at ss_hot (0.894 V) and band 0 at ff_cold (0.911 V).

![Tuning curves at tt](doc/plots/tuning_tt.png)
![Lock transient at tt](doc/plots/lock_tt.png)

The plots are made by `make plots` (tools/plot_tuning.py and tools/plot_lock.py) from the run
folders of the last whole run.

## Blocks

| Block | Design | Supply current (tt) |
|---|---|---|
| nocg | Inverter chain from ref_clk: rst 0.16 to 0.62 ns, ref_pfd 2.2 ns, phi1 and phi2 non-overlapping | 23 µA |
| bias | Switched-capacitor reference I_u = V_ref·C_ref·f_ref (2.87 µA, C_ref 0.1 pF MIM), resistor-based 10 µA for the amplifier and the oscillator base | 32 µA |
| pfd | Nine-gate NOR three-state detector with a delayed reset and skewed output drivers | 21 µA |
| pump | Cascode pump, I_CP = (4 + icp)·I_u, complementary-input unity-gain amplifier, C_prop 1.45 pF and its reset gate | 126 µA |
| cint | 36 pF MIM, 12 pF segment held at vint by a follower while off | 4.7 µA |
| vset | res_high_po ladder and T-switches for 0.75, 0.90 and 1.05 V | 3.6 µA |
| vccs | Degenerated nfet_01v8_lvt input, kv bits on the degeneration, base current | 263 µA |
| ring | Three current-starved stages, 3-bit MIM band on each stage | 376 µA |
| obuf | Phase receivers, synchronised glitch-free gate and bypass select, clk_out driver | 338 µA |
| dmc23 | TSPC 2/3 cell, hvt PMOS on dynamic nodes | 81 µA for four cells |
| divctl | Range extension for N = 12 to 16 and the fb_clk latch | included above |

The currents are from the block benches of the design runs (pump bench at tt, vco bench at
808 MHz, divider at 800 MHz), schematic. The whole core draws 2.18 mW at 800 MHz in the loop bench.

## Set-up and use

You need the machine's tools on PATH: ngspice 45, `signoff` and the sky130A PDK under `$PDK_ROOT`.
`signoff` is the project's sign-off command and is not part of this repository. Only a run that
ends in `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

Run the closed loop at the typical corner and print its figures (this also creates the Python
environment in `build/venv`):

    make loop

Run the unit tests, then the whole sign-off run, the pending list and each bench's wall time,
as CI does:

    make test

`.ci/run` installs what is missing (Debian packages and the Python packages in
`requirements.txt`) and then runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One subcircuit a block; `divider.spice` and `pll_core.spice` only instantiate blocks |
| `benches/` | Command benches `vco.py`, `pump.py` and `loop.py`; `debug/` holds the behavioural stand-ins |
| `tools/` | Measurement code, ngspice runner and plot scripts |
| `tests/` | Unit tests of the measurement code and their input files in `tests/cases/` |
| `signoff/` | `pll.toml`, the locked `pll.limits.toml` and `pending` |
| `doc/` | Design review, failure notes and plots |
