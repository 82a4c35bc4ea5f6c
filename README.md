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

RESULTS_TABLE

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
