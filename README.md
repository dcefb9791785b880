# Ringamp switched-capacitor Butterworth filter

This IP is a second-order switched-capacitor Butterworth low-pass filter on SKY130 (sky130A, the sky130_fd_pr devices). It strips switching ripple from the differential current-sense and output-voltage signals of a multi-phase buck controller before the monitoring ADC. The corner is 200 kHz, the clock 10 MHz, the DC gain one, and it runs from one 1.62 V to 1.98 V supply from -40 C to 125 C. Its two integrators are pseudo-differential pairs of self-biased ring amplifiers (ringamps) with bottom-plate sampling on MIM capacitors, so the supply current goes into capacitor size rather than amplifier bias.

```
 vinp ─┐      ┌────────── int1 ──────────┐      ┌────────── int2 ──────────┐
 vinn ─┴─ Cin ┤ ringamp P / N, CA, CMFB  ├─ C12 ┤ ringamp P / N, CB, Cd,   ├──┬── voutp
         ┌Cfb─┤ integrates on p2         │      │ CMFB, integrates on p1   │  └── voutn
         │    └──────────────────────────┘      └──────────────────────────┘  │
         └────────────────────────── V2, halves crossed ──────────────────────┘
 clk ─► clkgen ─► p1 p1d p2 p2d and complements, sample     refgen ─► vcm, vtop
 en  ─► sequencer ─► run (clkgen), reset (integrators), ready
```

## 1 Results

RESULTS_TABLE

## 2 Use

The project needs ngspice 45, Icarus Verilog, Python 3 with NumPy and pytest, the sky130A PDK under `$PDK_ROOT`, and the `signoff` command, the project's sign-off tool. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the pending list, `signoff/pending`, which is not a sign-off.

| Command | What it does |
|---|---|
| `make` | builds the sequencer for co-simulation and runs the function bench at tt, printing its figures |
| `make test` | the CI tests: capacitor rounding, `signoff run signoff/filter.toml`, the pending list and the unit tests of the measurement code |
| `make ringamp`, `make tgate`, `make clkgen`, `make refgen` | a block bench at tt, ss_cold and ff_hot |
| `make sequencer`, `make sequencer_sim` | the co-simulated sequencer at ss_cold, and its self-checking RTL bench |
| `make capacitors` | the capacitor units and the response that H(z) gives them |

`CORNER=ss_cold make` runs the function bench at another corner.

## 3 Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block: ringamp, tgate, integrator (with its sampled branch), int1, int2, clkgen, refgen, sequencer (co-simulation wrapper), filter |
| rtl/, tb/ | the sequencer and its self-checking testbench |
| benches/ | ngspice decks, the shared harness, the noise estimate and the measurement code |
| model/ | the design script for the capacitor units |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code |
| doc/ | design review table and design failure notes |
