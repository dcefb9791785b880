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

int1 is drawn (layout/int1.py) and signed off on its own in signoff/int1.toml, and every whole-filter bench simulates its capacitance-only extraction. int2, the clock generator, the reference generator and the sequencer stay schematic with estimated wire loads, and int2's loads are scaled from int1's extraction. The transistor figures below come from the CI run of commit 485bbfc (`signoff run` of signoff/filter.toml and signoff/int1.toml), and the circuits have not changed since. The model rows were made on 2026-12-21 by `signoff sim signoff/filter.toml model --corner tt,ss_cold,ss_hot,ff_hot` on the model of commit 3ebd018, and the flow rows by `signoff sim signoff/filter.toml sequencer_flow`. `make test` runs the same benches in `signoff run`. The rows thd_transistors, output_sign_dc, output_sign_ac and sample_lead are the project's own, and the others are the specification's.

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Worst margin | From |
|---|---|---|---|---|---|---|---|---|
| gain_200k | gain at 200 kHz, dB | -3.5 to -2.5 | -2.91 | -2.98 | -2.94 | -2.93 | 0.41 dB | extracted int1, response |
| atten_2m | attenuation at 2 MHz, dB | 36 min | 38.85 | 38.90 | 38.88 | 38.87 | 2.85 dB | extracted int1, response |
| function_tt, function | gain at 20 kHz, 1.2 Vpp, dB | -0.5 to 0.5 | 0.094 | 0.044 | 0.060 | 0.088 | 0.41 dB | extracted int1, function |
| supply | supply current, mA | 1.5 max at tt | 0.728 | (0.272) | (0.508) | (1.334) | 0.77 mA | extracted int1, function |
| thd_transistors | THD at 20 kHz, 1.2 Vpp, dBc | -60 max | -72.5 | -63.5 | -69.3 | -71.2 | 3.5 dB | extracted int1, function |
| settling_int1 | int1 settling to 1 mV, ns | 40 max | 25.7 | 30.1 | 34.0 | 20.5 | 6.0 ns | extracted int1, settling |
| settling_int2 | int2 settling to 1 mV, ns | 40 max | 22.7 | 36.4 | 34.0 | 19.4 | 3.6 ns | extracted int1, settling |
| settling (int1.toml) | int1 alone settling to 1 mV, ns | 40 max | 26.3 | 32.4 | 36.4 | 19.2 | 3.6 ns | extracted int1, int1_settling |
| noise | input-referred noise at 125 C, uVrms (estimate) | 300 max | 198.8 | 175.4 | 175.4 | 230.1 | 70 uVrms | schematic ringamps, noise |
| noise_stretch | as noise | 200 max (stretch) | 198.8 | 175.4 | 175.4 | 230.1 | missed at ff_hot | schematic ringamps, noise |
| offset | output offset sigma, 24 samples, mV | 5 max at tt | 3.86 | | | | 1.14 mV | extracted int1, offset |
| (offset, 100 samples) | sigma and its 95 % interval, mean, mV | | 4.04 (3.55 to 4.70), mean -2.85 | | | | | extracted int1, `make offset100` |
| stability_int1p, _int1n | worst ripple after slewing, mV | 1 max | 0.018 | 0.011 | 0.132 | 0.170 | 0.83 mV | extracted int1, stability |
| stability_int2p, _int2n | worst ripple after slewing, mV | 1 max | 0.011 | 0.006 | 0.150 | 0.198 | 0.80 mV | extracted int1, stability |
| startup | settled after the supply ramp, us | 20 max | 7.75 | 7.75 | 7.75 | 7.75 | 12.2 us | extracted int1, startup |
| output_sign_dc | DC output for +300 mV in, mV | 280 to 320 | 300.1 | 299.0 | 299.6 | 297.2 | 17.2 mV | extracted int1, startup |
| output_sign_ac | output polarity at 20 kHz | +1 | 1 | 1 | 1 | 1 | | extracted int1, function |
| sample_lead | sample falling ahead of p2, ns | 2 min | 4.29 | 6.14 | 6.46 | 3.46 | 1.46 ns | schematic, clkgen |
| sequencer_bench, sequencer_reset | failed checks, unknown outputs | 0 max | 0, 0 | | | | | RTL, `make sequencer_sim` |
| thd | THD at 20 kHz, 1.2 Vpp, dBc | -60 max | -72.5 | -64.6 | -69.4 | -72.9 | 4.6 dB | model, model bench |
| thd_stretch | as thd | -70 max (stretch) | -72.5 | -64.6 | -69.4 | -72.9 | missed at ss_cold, ss_hot | model, model bench |
| model_agreement | model against transistors at 2 MHz, dB | 1 max | 0.082 | 0.097 | 0.088 | 0.053 | 0.90 dB | model and extracted int1, model bench |
| sequencer_route | routing violations | 0 max | 0 | | | | | sky130hd flow, sequencer_flow |
| sequencer_setup_slow, _hold_slow | slack at the slow corner, 5 % derate, ns | 0 min | 9.332, 0.526 | | | | 0.53 ns | sky130hd flow, sequencer_flow |
| sequencer_setup_fast, _hold_fast | slack at the fast corner, 5 % derate, ns | 0 min | 9.710, 0.126 | | | | 0.13 ns | sky130hd flow, sequencer_flow |

The noise figure is an estimate: 2kT/C of every switched capacitor plus each ringamp's .noise at its settled operating point, in the network of its own sampling instant, carried to the output through the loop's charge equations. Its terms at tt are 70.1 uVrms (kT/C of int1), 98.0 uVrms (kT/C of int2), 70.5 uVrms (int1's ringamps), 63.1 uVrms (int2's ringamps sampled by Cfb) and 126.6 uVrms (int2 holding, sampled by the ADC). The benches also print the figures below, which are not rows.

| Figure | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|
| phase at 20 kHz, degrees | -8.50 | -8.49 | -8.51 | -8.53 | function |
| int2 error when the ADC holds, mV | 0.0004 | -0.091 | 0.095 | -0.013 | settling |
| int1 error at the phase end, alone, mV | 0.012 | 0.247 | -0.161 | -0.057 | int1_settling |
| en to ready, clock cycles | 115 | 115 | 115 | 115 | startup |
| supply current in reset, mA | 0.71 | 0.25 | 0.49 | 1.31 | startup |
| output common mode from vdd/2, mV | 59 | 9 | 49 | 119 | startup |

The model bench takes the model's parameters from block benches at each corner: the ringamps' static transfer, their residual at the phase end after 60 mV steps in both directions over 0.48 V each side of vcm, int2's error on the ADC's sampler after its kick, and vtop against each ringamp's summing-node level. It then runs the model over 16384 samples of a 20.14 kHz tone and compares the model's 2 MHz attenuation with the whole filter's, which it simulates too. The model's THD and the transistors' (function bench, one period of 20 kHz) are listed below.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| THD on the model, dBc | -72.5 | -64.6 | -69.4 | -72.9 |
| THD on transistors, dBc | -72.5 | -63.5 | -69.3 | -71.2 |
| attenuation at 2 MHz on the model, dB | 38.88 | 39.02 | 38.93 | 38.87 |
| attenuation at 2 MHz on transistors, same command, dB | 38.80 | 38.93 | 38.84 | 38.82 |
| vtop less int1's and int2's summing-node level, mV | -11.1, -40.3 | -3.0, -25.2 | -10.3, -35.1 | -30.8, -59.6 |

The planted faults and the checks that catch them are listed below.

| Fault | Slip | Caught by |
|---|---|---|
| sample_without_clock | sample gated by run twice, so it falls after p2 | sample_lead (clkgen bench) |
| ca_unit_off_bus (int1.toml) | one CA unit cell off its bus in int1's layout | LVS |
| reset_one_cycle_short | the sequencer releases reset after 15 cycles | sequencer_bench (sequencer_sim) |
| output_nmos_half_width | the slewing pair's output NMOS at 0.5 um instead of 1 um | thd on the model: -59.8 dBc at ss_cold, -49.6 dBc at ss_hot |
| output_pmos_half_width (listed miss, no entry) | the slewing pair's output PMOS at 4 um instead of 8 um | nothing: the model's THD moves to -62.9 dBc at ss_cold and -65.4 dBc at ss_hot, inside the row |

The output common mode sits up to 119 mV above vdd/2 at ff_hot, because int2's ringamps settle 25 mV to 60 mV from vtop, the trip point of a replica of int1's input stage. No row bounds it, and it is listed in signoff/pending for the next review.

The ringamp block bench (`signoff sim signoff/filter.toml ringamp --corner CORNER`) gave the design figures below, which are targets of the plan, not rows. It does not finish at ss_cold (see the design note "Ringamp block bench stalls at ss_cold").

| Figure | Target | tt | ss_hot | ff_hot |
|---|---|---|---|---|
| gain at mid-swing, -0.35 V and +0.35 V, dB | 60 min | 66.1, 65.6, 62.5 | 62.5, 61.8, 57.2 | 57.8, 57.5, 53.1 |
| residual from above and below, uV | 100 max | -0.07, 0.004 | -16.8, -0.02 | -0.05, -0.05 |
| int2 hold, recovery from the ADC kick, ns | 30 max | 22.6 | 39.3 | 15.8 |
| int2 hold, error 38 ns after the kick (rising, falling), mV | | -0.010, 0.005 | -0.298, 1.290 | -0.032, -0.032 |
| ringing in hold, reset and int2 hold, mV | 1 max | 0.00002, 0.00002, 0.00002 | 0.012, 0.0001, 0.051 | 0.015, 0.0008, 0.068 |
| trip-point sigma of int1's ringamp, uV | 1000 max | 848 | 834 | 927 |
| supply current of one ringamp, uA | 220 at tt | 134 | 91 | 249 |

The gain falls under the 60 dB target at +0.35 V at ss_hot and ff_hot, and int2's recovery from the ADC kick takes 39 ns at ss_hot in the block bench with its 4.0 pF budget load. THD on transistors, the figure these targets serve, still meets its row at every corner.

What is not met or not built yet is listed in `signoff/pending`, with its reason.

## 2 Use

The project needs ngspice 45, Icarus Verilog, Magic, Netgen and KLayout, Python 3 with NumPy, pytest and the klayout module, the sky130A PDK under `$PDK_ROOT`, and the `signoff` command, the project's sign-off tool. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the pending list, `signoff/pending`, which is not a sign-off.

The commands are listed in the table below.

| Command | What it does |
|---|---|
| `make` | builds the sequencer for co-simulation and runs the function bench at tt, printing its figures |
| `make test` | the CI tests: capacitor rounding, int1's layout, the model's self-check, `signoff run` on signoff/int1.toml and signoff/filter.toml, the pending list and the unit tests |
| `make layout` | draws int1 into build/gds/int1.gds and redraws doc/int1_layout.png |
| `make ringamp`, `make tgate`, `make clkgen`, `make refgen` | a block bench at the four locked corners (the ringamp bench stalls at ss_cold, as its design note says) |
| `make crossings` | each block's shortest bench at the crossings of the ranges (sweeps/crossings.toml), outside CI |
| `make offset100` | the offset bench over 100 mismatch samples at tt, outside CI |
| `make sequencer`, `make sequencer_sim` | the co-simulated sequencer at ss_cold, and its self-checking RTL bench |
| `make capacitors` | the capacitor units and the response that H(z) gives them |
| `make sequencer_flow` | the sequencer through the stock OpenROAD flow on sky130hd (flow/), printing routing violations and the slack at the slow and fast Liberty corners with a 5 % derate |
| `make model_check` | the real-number model's self-check: gains against H(z), gain changes with finite ringamp gain, and the DC sign |

`CORNER=ss_cold make` runs the function bench at another corner.

The real-number model (model/filter_model.sv) has the filter's own ports and contains the sequencer RTL. It steps both integrators' charge equations once a phase, and reads its parameters from the file given by `+params=FILE`. Without a file its ringamps have infinite gain and it has no noise. tests/cases/model_ideal.params holds the rounded capacitor units. The file holds one `name value` pair a line in SI units, and the names are listed in the table below. An unknown name or a missing table entry stops the simulation.

| Name | Unit | Meaning |
|---|---|---|
| vdd | V | supply, whose half is the output common mode |
| temperature_k | K | temperature of the 2kT/C noise |
| unit_farad | F | one MIM unit cell |
| noise_seed | | seed of the noise charges, 0 for no noise |
| cells_cin, cells_cfb, cells_ca, cells_cm1, cells_c12, cells_cb, cells_cd, cells_cm2 | | cells of each capacitor in one half |
| kick1, kick2 | | fraction of the output that moves toward common mode as an integrating phase starts |
| top1, top2 | V | vtop, at which the top plates sample, less the summing-node level of each integrator with its output at vcm |
| reference | V | the reference's vcm, at which the CMFB holds, less vdd/2 |
| gain1_count, gain1_out_K, gain1_K | , V, V/V | ringamp gain of int1 against its output (gain2 for int2) |
| residual1_count, residual1_out_K, residual1_rise_K, residual1_fall_K | , V, V, V | summing-node residual at the phase end, rising and falling (residual2 for int2) |
| hold_count, hold_out_K, hold_error_K | , V, V | int2's output error when the ADC holds |

The tone driver writes one line for every ADC sample after ready and the skipped ones, holding the time in ns, vinp, vinn, voutp and voutn. A record of 16384 samples takes under two seconds on the ideal model.

```
make build/model/filter_model_run.vvp
vvp -n build/model/filter_model_run.vvp +params=tests/cases/model_ideal.params \
    +frequency=20000 +amplitude=0.6 +skip=100 +samples=16384 +out=build/model/tone.txt
```

## 3 Files

The folders hold the files below.

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block: ringamp, tgate, integrator (int2's core with its sampled branch), int1 (flat, drawn), int2, clkgen, refgen, sequencer (co-simulation wrapper), filter |
| layout/ | the klayout.db script that draws int1 |
| rtl/, tb/ | the sequencer and its self-checking testbench, and the model's self-checking testbench and tone driver |
| benches/ | ngspice decks, the shared harness, the noise estimate, the model bench and the measurement code |
| model/ | the loop's charge equations, the design script for the capacitor units, the real-number model and the generator of its self-check's reference |
| flow/ | the sequencer's stock-flow settings, constraints and flow script |
| signoff/ | the sign-off configurations (filter.toml, int1.toml for the drawn int1), the locked limits and the pending list |
| sweeps/ | the crossings configuration, run outside CI |
| tests/ | tests of the measurement code, the design scripts and the model, the planted faults (tests/faults), and the model's parameter file and planted faults (tests/cases) |
| doc/ | design review table, int1's layout, the crossings table and design failure notes |
