# Ringamp switched-capacitor Butterworth filter

This IP is a second-order switched-capacitor Butterworth low-pass filter on SKY130 (sky130A, the sky130_fd_pr devices). It strips switching ripple from the differential current-sense and output-voltage signals of a multi-phase buck controller before the monitoring ADC. The corner is 200 kHz, the clock 10 MHz, the DC gain one, and it runs from one 1.62 V to 1.98 V supply from -40 C to 125 C. Its two integrators are pseudo-differential pairs of self-biased ring amplifiers (ringamps) with bottom-plate sampling on MIM capacitors, so the supply current goes into capacitor size rather than amplifier bias.

```
 vinp ─┐      ┌────────── int1 ──────────┐      ┌────────── int2 ──────────┐
 vinn ─┴─ Cin ┤ ringamp P / N, CA, CMFB  ├─ C12 ┤ ringamp P / N, CB, Cd,   ├──┬── voutp
         ┌Cfb─┤ integrates on p2         │      │ CMFB, integrates on p1   │  └── voutn
         │    └──────────────────────────┘      └──────────────────────────┘  │
         └────────────────────────── V2, halves crossed ──────────────────────┘
 clk ─► clkgen ─► p1 p1d p2 p2d and complements, sample     refgen ─► vcm, vtop1, vtop2
 en  ─► sequencer ─► run (clkgen), reset (integrators), ready
```

## 1 Results

int1 is drawn (layout/int1.py) as two mirrored halves and signed off on its own in signoff/int1.toml, and every whole-filter bench simulates its capacitance-only extraction. int2, the clock generator, the reference generator and the sequencer stay schematic with estimated wire loads, and int2's loads are scaled from int1's extraction. The figures below come from the CI run of commit 460a1e3 (`signoff run` of signoff/filter.toml and signoff/int1.toml, run by .ci/run on a clean clone), and the offset over 100 samples from `make offset100` on the same commit. `make test` runs the same benches. The rows thd_transistors, output_sign_dc, output_sign_ac, sample_lead, offset_systematic and output_cm are the project's own, and the others are the specification's.

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Worst margin | From |
|---|---|---|---|---|---|---|---|---|
| gain_200k | gain at 200 kHz, dB | -3.5 to -2.5 | -2.93 | -2.96 | -2.96 | -3.04 | 0.43 dB | extracted int1, response |
| atten_2m | attenuation at 2 MHz, dB | 36 min | 38.86 | 38.92 | 38.88 | 38.87 | 2.86 dB | extracted int1, response |
| function_tt, function | gain at 20 kHz, 1.2 Vpp, dB | -0.5 to 0.5 | 0.094 | 0.051 | 0.066 | 0.099 | 0.40 dB | extracted int1, function |
| supply | supply current, mA | 1.5 max at tt | 0.956 | (0.366) | (0.665) | (1.701) | 0.54 mA | extracted int1, function |
| thd_transistors | THD at 20 kHz, 1.2 Vpp, dBc | -60 max | -70.4 | -73.3 | -71.4 | -76.4 | 10.4 dB | extracted int1, function |
| settling_int1 | int1 settling to 1 mV, ns | 40 max | 25.4 | 29.4 | 33.4 | 19.1 | 6.6 ns | extracted int1, settling |
| settling_int2 | int2 settling to 1 mV, ns | 40 max | 19.1 | 35.9 | 25.8 | 20.2 | 4.1 ns | extracted int1, settling |
| settling (int1.toml) | int1 alone settling to 1 mV, ns | 40 max | 25.1 | 31.4 | 35.2 | 18.6 | 4.8 ns | extracted int1, int1_settling |
| noise | input-referred noise at 125 C, uVrms (estimate) | 300 max | 176.1 | 177.9 | 177.9 | 191.4 | 108.6 uVrms | extracted int1 wiring, schematic ringamps, noise |
| noise_stretch | as noise | 200 max (stretch) | 176.1 | 177.9 | 177.9 | 191.4 | 8.6 uVrms | extracted int1 wiring, schematic ringamps, noise |
| offset | output offset sigma, 24 samples, mV | 5 max at tt | 3.58 | | | | 1.42 mV | extracted int1, offset |
| (offset, 100 samples) | sigma and its 95 % interval, mean, mV | | 3.61 (3.17 to 4.20), mean -0.02 | | | | | extracted int1, `make offset100` |
| offset_systematic | output offset with no mismatch, mV | -1 to 1 | -0.00005 | -0.00003 | 0.00016 | -0.00018 | 1.00 mV | extracted int1, offset_systematic |
| stability_int1p, _int1n | worst ripple after slewing, mV | 1 max | 0.018 | 0.011 | 0.129 | 0.165 | 0.83 mV | extracted int1, stability |
| stability_int2p, _int2n | worst ripple after slewing, mV | 1 max | 0.016 | 0.005 | 0.150 | 0.195 | 0.81 mV | extracted int1, stability |
| startup | settled after the supply ramp, us | 20 max | 7.75 | 7.75 | 7.75 | 7.75 | 12.2 us | extracted int1, startup |
| output_sign_dc | DC output for +300 mV in, mV | 280 to 320 | 303.4 | 301.7 | 302.4 | 303.6 | 16.4 mV | extracted int1, startup |
| output_cm | output common mode less vdd/2, mV | -30 to 30 | -4.0 | -8.8 | -3.4 | 6.0 | 21.2 mV | extracted int1, startup |
| output_sign_ac | output polarity at 20 kHz | +1 | 1 | 1 | 1 | 1 | | extracted int1, function |
| sample_lead | sample falling ahead of p2, ns | 2 min | 4.29 | 6.14 | 6.46 | 3.46 | 1.46 ns | schematic, clkgen |
| sequencer_bench, sequencer_reset | failed checks, unknown outputs | 0 max | 0, 0 | | | | | RTL, `make sequencer_sim` |
| thd | THD at 20 kHz, 1.2 Vpp, dBc | -60 max | -70.8 | -71.7 | -73.8 | -80.9 | 10.8 dB | model, model bench |
| thd_stretch | as thd | -70 max (stretch) | -70.8 | -71.7 | -73.8 | -80.9 | 0.84 dB | model, model bench |
| model_agreement | model against transistors at 2 MHz, dB | 1 max | 0.081 | 0.070 | 0.077 | 0.117 | 0.88 dB | model and extracted int1, model bench |
| sequencer_route | routing violations | 0 max | 0 | | | | | sky130hd flow, sequencer_flow |
| sequencer_setup_slow, _hold_slow | slack at the slow corner, 5 % derate, ns | 0 min | 9.332, 0.526 | | | | 0.53 ns | sky130hd flow, sequencer_flow |
| sequencer_setup_fast, _hold_fast | slack at the fast corner, 5 % derate, ns | 0 min | 9.710, 0.126 | | | | 0.13 ns | sky130hd flow, sequencer_flow |

The noise figure is an estimate, because ngspice has no periodic noise analysis. It adds 2kT/C of every switched capacitor to each ringamp's noise spectrum, taken by .noise from 1 Hz to 10 GHz on its summing node at its settled operating point, in the network of its own sampling instant (int1's with its extracted summing-node and output wiring). Each spectrum is shaped by its node's transfer to the output from the loop's charge equations and folded at the 10 MHz clock, and noise below 1 Hz is left out. The row integrates 0 to 5 MHz, and noise_20k_uvrms gives the same estimate from 1 Hz to 20 kHz, where the monitor reads. The terms, differential and referred to the input, are listed below in uVrms, with the part of each ringamp term that comes from summing-node frequencies below 1 MHz (flicker) in parentheses.

| Term | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| kT/C of int1 | 70.1 | 65.6 | 65.6 | 75.2 |
| kT/C of int2 | 98.1 | 91.8 | 91.8 | 105.2 |
| int1's ringamps, sampled by C12 | 85.7 (59.5) | 74.8 (54.8) | 74.8 (54.8) | 99.4 (63.8) |
| int2's ringamps, integrating and sampled by Cfb | 50.9 (34.6) | 57.2 (30.1) | 57.2 (30.1) | 56.7 (42.2) |
| int2 holding, sampled by the ADC | 88.3 (34.7) | 103.8 (30.0) | 103.8 (30.0) | 95.5 (42.5) |
| int2's two terms together, as in the total | 95.6 (35.7) | 115.4 (34.7) | 115.4 (34.7) | 100.0 (37.2) |
| total, 0 to 5 MHz (the row) | 176.1 | 177.9 | 177.9 | 191.4 |
| noise_20k_uvrms, 1 Hz to 20 kHz | 55.3 | 49.9 | 49.9 | 61.3 |

The noise row holds the temperature at 125 C at every corner, so ss_cold and ss_hot give the same estimate. int2's two ringamp terms are taken together in the total, because the ADC's sample of int2 holding takes back the summing-node noise that int2 settled with, and int2's flicker cancels near DC. Before this estimate took flicker noise, it read 198.8 uVrms at tt and 230.1 uVrms at ff_hot. With flicker and the first int2, it read 206.5 uVrms at tt and 235.8 uVrms at ff_hot (`signoff sim signoff/filter.toml noise --corner tt`, the same at ff_hot, on commit 4805aac), and int2's redesign (design note "Noise stretch goal not reached") brought it under 200 uVrms.

The benches also print the figures below, which are not rows.

| Figure | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|
| phase at 20 kHz, degrees | -8.52 | -8.50 | -8.52 | -8.63 | function |
| int2 error when the ADC holds, mV | 0.0004 | -0.023 | -0.017 | -0.030 | settling |
| int1 error at the phase end, alone, mV | 0.003 | 0.122 | -0.129 | -0.052 | int1_settling |
| en to ready, clock cycles | 115 | 115 | 115 | 115 | startup |
| supply current in reset, mA | 0.93 | 0.34 | 0.64 | 1.67 | startup |
| vcm less vdd/2, mV | -2.2 | -6.3 | -3.2 | 1.3 | startup |

The model bench takes the model's parameters from block benches at each corner: the ringamps' static transfer, their residual at the phase end after 60 mV steps in both directions over 0.48 V each side of vcm, int2's error on the ADC's sampler after its kick, and each integrator's top-plate reference against its own summing-node level. It then runs the model over 16384 samples of a 20.14 kHz tone and compares the model's 2 MHz attenuation with the whole filter's, which it simulates too. The model's THD and the transistors' (function bench, one period of 20 kHz) are listed below.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| THD on the model, dBc | -70.8 | -71.7 | -73.8 | -80.9 |
| THD on transistors, dBc | -70.4 | -73.3 | -71.4 | -76.4 |
| attenuation at 2 MHz on the model, dB | 38.90 | 38.96 | 38.92 | 38.93 |
| attenuation at 2 MHz on transistors, same command, dB | 38.82 | 38.89 | 38.85 | 38.81 |
| vtop1 less int1's summing-node level, vtop2 less int2's, mV | 0.02, 0.07 | 0.02, 0.04 | 0.00, 0.01 | -0.05, -0.21 |

The planted faults and the checks that catch them are listed below.

| Fault | Slip | Caught by |
|---|---|---|
| sample_without_clock | sample gated by run twice, so it falls after p2 | sample_lead (clkgen bench) |
| ca_unit_off_bus (int1.toml) | one CA unit cell off its bus in int1's layout | LVS |
| reset_one_cycle_short | the sequencer releases reset after 15 cycles | sequencer_bench (sequencer_sim) |
| dead_zone_resistor_short | R_B drawn at 1.2 um instead of 12 um | thd on the model: -18.4 dBc at ss_cold, -46.7 dBc at ss_hot |
| output_nmos_half_width (listed miss, no entry) | int2's slewing NMOS at 1 um instead of 2 um | nothing: the model's THD moves to -66.3 dBc at ss_hot, inside the row |
| output_pmos_half_width (listed miss, no entry) | the slewing PMOS at 4 um instead of 8 um | nothing: the model's THD reads -71.0 dBc at ss_cold and -75.8 dBc at ss_hot, inside the row |

The fault figures come from `signoff sim signoff/filter.toml model --corner ss_cold,ss_hot` on a copy with the patch applied, on commit a0eba0d. The half-width NMOS was caught while int2's slewing NMOS was 1 um wide. int2 now takes 2 um, so the same slip leaves the first cut's width (design note "Planted slewing NMOS fault inside the THD row").

The ringamp block bench (`make ringamp`) was run on the present int2 at ss_hot during its redesign: int2's recovery from the ADC kick takes 28.3 ns there, and its error 38 ns after the kick is -0.06 mV rising and +0.12 mV falling (39.3 ns and -0.30 mV and +1.29 mV with the first int2). The block bench's other figures, targets of the plan rather than rows, were not rerun on the present circuit.

The reference generator draws about 0.32 mA at tt (`signoff sim signoff/filter.toml refgen --corner tt` on commit 6731c79), against a plan budget of 40 uA, because each top-plate reference is a whole ringamp and the vcm divider was made four times stiffer. The supply row still holds at tt.

What is not met or not built yet is listed in `signoff/pending`, with its reason.

## 2 Use

The project needs ngspice 45, Icarus Verilog, Magic, Netgen and KLayout, Python 3 with NumPy, pytest, matplotlib and the klayout module, the sky130A PDK under `$PDK_ROOT`, and the `signoff` command, the project's sign-off tool. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the pending list, `signoff/pending`, which is not a sign-off.

The commands are listed in the table below.

| Command | What it does |
|---|---|
| `make` | builds the sequencer for co-simulation and runs the function bench at tt, printing its figures |
| `make test` | the CI tests: capacitor rounding, int1's layout, the model's self-check, the P/N balance of int1's extraction, `signoff run` on signoff/int1.toml and signoff/filter.toml, the pending list and the unit tests |
| `make layout` | draws int1 into build/gds/int1.gds and redraws doc/int1_layout.png |
| `make balance` | extracts int1 (`signoff extract`) and holds every P/N difference of its couplings and totals to the bound of its class ("Layout of int1", section 4), printing the worst of each class |
| `make ringamp`, `make tgate`, `make clkgen`, `make refgen` | a block bench at the four locked corners, each corner in its own folder under build/BENCH/ |
| `make crossings` | each block's shortest bench at the crossings of the ranges (sweeps/crossings.toml), outside CI |
| `make offset100` | the offset bench over 100 mismatch samples at tt, outside CI |
| `make duty` | the function and settling benches with the clock at 45 % and 55 % duty cycle at ss_cold and ss_hot (sweeps/duty.toml), outside CI |
| `make common_mode` | the function and offset benches with the input common mode at 0.6 V and 1.2 V at ss_cold and ff_hot (sweeps/common_mode.toml), outside CI |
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
| top1, top2 | V | each integrator's top-plate reference (vtop1, vtop2) less its summing-node level with its output at vcm |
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
| sweeps/ | the crossings, duty-cycle and input common-mode configurations, run outside CI |
| tests/ | tests of the measurement code, the design scripts and the model, the planted faults (tests/faults), and the model's parameter file and planted faults (tests/cases) |
| doc/ | datasheet, design review table, int1's layout, the crossings, duty-cycle and common-mode tables, and design failure notes |
