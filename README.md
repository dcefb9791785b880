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

The figures below come from the schematic with estimated wire loads (no block is drawn yet). Each was made on 2026-12-20 by `signoff sim signoff/filter.toml BENCH --corner CORNER`, one bench at one corner, on the sources of this commit; `make test` runs the same benches in `signoff run`. The rows output_sign_dc, output_sign_ac and sample_lead are the project's own, from the design review; the others are the specification's.

| Row | Figure | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|---|
| gain_200k | gain at 200 kHz, dB | -3.5 to -2.5 | -2.88 | -2.96 | -2.86 | schematic, response |
| atten_2m | attenuation at 2 MHz, dB | 36 min | 38.88 | 38.97 | 38.86 | schematic, response |
| function_tt, function | gain at 20 kHz, 1.2 Vpp, dB | -0.5 to 0.5 | 0.104 | -0.004 | 0.129 | schematic, function |
| supply | supply current, mA | 1.5 max at tt | 0.711 | 0.256 | 1.336 | schematic, function |
| settling_int1 | int1 settling to 1 mV, ns | 40 max | 15.5 | 29.0 | 16.6 | schematic, settling |
| settling_int2 | int2 settling to 1 mV, ns | 40 max | 21.5 | 37.2 | 20.8 | schematic, settling |
| noise | input-referred noise at 125 C, uVrms (estimate) | 300 max | 260.6 | 274.9 | 248.2 | schematic, noise |
| offset | output offset sigma, 24 samples, mV | 5 max at tt | 4.68 | | | schematic, offset |
| stability_int1p, _int1n | worst ripple after slewing, mV | 1 max | 0.029 | 0.018 | 0.174 | schematic, stability |
| stability_int2p, _int2n | worst ripple after slewing, mV | 1 max | 0.029 | 0.017 | 0.196 | schematic, stability |
| startup | settled after the supply ramp, us | 20 max | 7.75 | 7.75 | 7.75 | schematic, startup |
| sequencer_bench, sequencer_reset | failed checks, unknown outputs | 0 max | 0, 0 | | | RTL, sequencer_sim |
| output_sign_dc | DC output for +300 mV in, mV | 280 to 320 | 303.8 | 300.9 | 304.5 | schematic, startup |
| output_sign_ac | output polarity at 20 kHz | +1 | 1 | 1 | 1 | schematic, function |
| sample_lead | sample falling ahead of p2, ns | 2 min | 4.29 | 6.14 | 3.46 | schematic, clkgen |
| noise_stretch | as noise, uVrms | 200 max (stretch) | 260.6 | 274.9 | 248.2 | missed |
| thd, thd_stretch, model_agreement | on the model | | | | | not built |
| sequencer_route and slacks | OpenROAD flow | | | | | not built |

The benches also print figures that are not rows, as shown below.

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| THD at 20 kHz, 1.2 Vpp, transistors, dBc | -70.7 | -51.6 | -88.2 | function |
| phase at 20 kHz, degrees | -8.48 | -8.48 | -8.49 | function |
| en to ready, clock cycles | 115 | 115 | 115 | startup |
| supply current in reset, mA | 0.70 | 0.24 | 1.34 | startup |

The block benches gave the figures below (`make ringamp`, `make tgate`, `make refgen`), which are design targets of the plan, not rows.

| Figure | Target | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ringamp gain at mid-swing and at +-0.35 V, dB | 60 min | 73.4 to 75.2 | 71.5 to 72.6 | 64.3 to 68.0 |
| ringamp residual from above and below, uV | 100 max | 0.002, 0.0002 | 2.6, -152 | -0.065, -0.064 |
| ringamp settling in int1 and int2 networks, ns | 30 max | 18.0, 26.2 | 37.9, 55.0 | 17.6, 26.6 |
| ringamp supply current, uA | 220 at tt | 138.7 | 42.2 | 262.4 |
| tgate worst on-resistance, 0.3 V to 1.5 V, Ohm | about 2000 at ss_cold | 681 at 1.005 V | 1892 at 0.855 V | 561 at 0.47 V |
| refgen supply current, uA | 40 at tt | 106 | 30 | 209 |

The ringamp block bench loads int2 with the full 4.0 pF budget, so its int2 settling is slower than the filter's own. The refgen replica is an exact copy of the ringamp's input stage and draws its full trip-point current, which is over its budget but keeps the whole filter at 0.71 mA at tt.

What is not met or not built yet is listed in `signoff/pending`, with its reason. Among the design targets below the rows, the ringamp at ss_cold leaves a 152 uV residual when approached from below (target 0.1 mV) and int2 settles in 37.2 ns (budget 30 ns). THD on transistors at ss_cold is also far above the other corners, and its cause has not been traced yet.

## 2 Use

The project needs ngspice 45, Icarus Verilog, Magic, Netgen and KLayout, Python 3 with NumPy, pytest and the klayout module, the sky130A PDK under `$PDK_ROOT`, and the `signoff` command, the project's sign-off tool. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the pending list, `signoff/pending`, which is not a sign-off.

The commands are listed in the table below.

| Command | What it does |
|---|---|
| `make` | builds the sequencer for co-simulation and runs the function bench at tt, printing its figures |
| `make test` | the CI tests: capacitor rounding, int1's layout, `signoff run` on signoff/int1.toml and signoff/filter.toml, the pending list and the unit tests of the measurement code |
| `make layout` | draws int1 into build/gds/int1.gds and redraws doc/int1_layout.png |
| `make ringamp`, `make tgate`, `make clkgen`, `make refgen` | a block bench at the four locked corners (the ringamp bench stalls at ss_cold, as its design note says) |
| `make crossings` | each block's shortest bench at the crossings of the ranges (sweeps/crossings.toml), outside CI |
| `make offset100` | the offset bench over 100 mismatch samples at tt, outside CI |
| `make sequencer`, `make sequencer_sim` | the co-simulated sequencer at ss_cold, and its self-checking RTL bench |
| `make capacitors` | the capacitor units and the response that H(z) gives them |

`CORNER=ss_cold make` runs the function bench at another corner.

## 3 Files

The folders hold the files below.

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block: ringamp, tgate, integrator (int2's core with its sampled branch), int1 (flat, drawn), int2, clkgen, refgen, sequencer (co-simulation wrapper), filter |
| layout/ | the klayout.db script that draws int1 |
| rtl/, tb/ | the sequencer and its self-checking testbench |
| benches/ | ngspice decks, the shared harness, the noise estimate and the measurement code |
| model/ | the loop's charge equations and the design script for the capacitor units |
| signoff/ | the sign-off configurations (filter.toml, int1.toml for the drawn int1), the locked limits and the pending list |
| sweeps/ | the crossings configuration, run outside CI |
| tests/ | tests of the measurement code and the design scripts, and the planted faults (tests/faults) |
| doc/ | design review table, int1's layout, the crossings table and design failure notes |
