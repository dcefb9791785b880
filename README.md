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

int1 is drawn (layout/int1.py) as two mirrored halves and signed off on its own in signoff/int1.toml, and every whole-filter bench simulates its capacitance-only extraction. int2, the clock generator, the reference generator and the sequencer stay schematic with estimated wire loads, and int2's loads are scaled from int1's extraction. The figures below come from the CI run of commit b9c1901 (`signoff run` of signoff/filter.toml and signoff/int1.toml, run by .ci/run on a clean clone), and the offset over 100 samples from `make offset100` on the same commit. `make test` runs the same benches. The figures are taken with the ADC input of the datasheet, section 4 (Operating conditions), on each output. The rows thd_transistors, output_sign_dc, output_sign_ac, sample_lead, offset_systematic, output_cm, vtop1_tracking and vtop2_tracking are the project's own, and the others are the specification's.

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Worst margin | From |
|---|---|---|---|---|---|---|---|---|
| gain_200k | gain at 200 kHz, dB | -3.5 to -2.5 | -2.93 | -2.95 | -2.95 | -3.04 | 0.43 dB | extracted int1, response |
| atten_2m | attenuation at 2 MHz, dB | 36 min | 38.86 | 38.90 | 38.88 | 38.87 | 2.86 dB | extracted int1, response |
| function_tt, function | gain at 20 kHz, 1.2 Vpp, dB | -0.5 to 0.5 | 0.095 | 0.055 | 0.066 | 0.099 | 0.40 dB | extracted int1, function |
| supply | supply current, mA | 1.5 max at tt | 0.750 | (0.303) | (0.526) | (1.323) | 0.75 mA | extracted int1, function |
| thd_transistors | THD at 20 kHz, 1.2 Vpp, dBc | -60 max | -70.5 | -73.8 | -71.6 | -76.5 | 10.5 dB | extracted int1, function |
| settling_int1 | int1 settling to 1 mV, ns | 40 max | 27.1 | 28.8 | 34.2 | 19.4 | 5.8 ns | extracted int1, settling |
| settling_int2 | int2 settling to 1 mV, ns | 40 max | 18.9 | 35.9 | 25.7 | 20.2 | 4.1 ns | extracted int1, settling |
| settling (int1.toml) | int1 alone settling to 1 mV, ns | 40 max | 26.8 | 31.1 | 36.0 | 19.2 | 4.0 ns | extracted int1, int1_settling |
| noise | input-referred noise from 1 mHz at 125 C, uVrms (estimate) | 300 max | 180.9 | 180.9 | 180.9 | 198.1 | 101.9 uVrms | extracted int1 wiring, schematic ringamps, noise |
| noise_stretch | as noise | 200 max (stretch) | 180.9 | 180.9 | 180.9 | 198.1 | 1.9 uVrms | extracted int1 wiring, schematic ringamps, noise |
| offset | output offset sigma, 24 samples, mV | 5 max at tt | 3.02 | | | | 1.98 mV | extracted int1, offset |
| (offset, 100 samples) | sigma and its 95 % interval, mean, mV | | 3.18 (2.79 to 3.69), mean 0.05 | | | | | extracted int1, `make offset100` |
| offset_systematic | output offset with no mismatch, mV | -1 to 1 | 0.00057 | 0.00097 | 0.00052 | 0.00075 | 1.00 mV | extracted int1, offset_systematic |
| stability_int1p, _int1n | worst ripple after slewing, mV | 1 max | 0.018 | 0.012 | 0.129 | 0.165 | 0.83 mV | extracted int1, stability |
| stability_int2p, _int2n | worst ripple after slewing, mV | 1 max | 0.016 | 0.005 | 0.150 | 0.195 | 0.80 mV | extracted int1, stability |
| startup | settled after the supply ramp, us | 20 max | 7.75 | 7.75 | 7.75 | 7.75 | 12.2 us | extracted int1, startup |
| output_sign_dc | DC output for +300 mV in, mV | 280 to 320 | 303.4 | 301.8 | 302.4 | 303.6 | 16.4 mV | extracted int1, startup |
| output_cm | output common mode less vdd/2, mV | -30 to 30 | -3.7 | -8.9 | -5.7 | 7.7 | 21.1 mV | extracted int1, startup |
| vtop1_tracking | vtop1 less int1's settled summing nodes, mV | -3 to 3 | -0.02 | 0.12 | -0.11 | -0.21 | 2.79 mV | extracted int1, startup |
| vtop2_tracking | vtop2 less int2's settled summing nodes, mV | -3 to 3 | -0.57 | -0.84 | 1.57 | -0.48 | 1.43 mV | extracted int1, startup |
| output_sign_ac | output polarity at 20 kHz | +1 | 1 | 1 | 1 | 1 |  | extracted int1, function |
| sample_lead | sample falling ahead of p2, ns | 2 min | 4.29 | 6.14 | 6.46 | 3.46 | 1.46 ns | schematic, clkgen |
| sequencer_bench, sequencer_reset | failed checks, unknown outputs | 0 max | 0, 0 | | | | | RTL, `make sequencer_sim` |
| thd | THD at 20 kHz, 1.2 Vpp, dBc | -60 max | -70.9 | -71.3 | -74.0 | -81.0 | 10.9 dB | model, model bench |
| thd_stretch | as thd | -70 max (stretch) | -70.9 | -71.3 | -74.0 | -81.0 | 0.9 dB | model, model bench |
| model_agreement | model against transistors at 2 MHz, dB | 1 max | 0.079 | 0.092 | 0.091 | 0.097 | 0.90 dB | model and extracted int1, model bench |
| sequencer_route | routing violations | 0 max | 0 | | | | | sky130hd flow, sequencer_flow |
| sequencer_setup_slow, _hold_slow | slack at the slow corner, 5 % derate, ns | 0 min | 9.332, 0.526 | | | | 0.53 ns | sky130hd flow, sequencer_flow |
| sequencer_setup_fast, _hold_fast | slack at the fast corner, 5 % derate, ns | 0 min | 9.710, 0.126 | | | | 0.13 ns | sky130hd flow, sequencer_flow |

The noise figure is an estimate, because ngspice has no periodic noise analysis. It adds 2kT/C of every switched capacitor to each ringamp's noise spectrum, taken by .noise from 1 mHz (about 17 minutes of observation) to 10 GHz on its summing node at its settled operating point, in the network of its own sampling instant (int1's with its extracted summing-node and output wiring). Each spectrum is shaped by its node's transfer to the output from the loop's charge equations and folded at the 10 MHz clock. The row integrates 0 to 5 MHz, and noise_20k_uvrms gives the same estimate up to 20 kHz, where the monitor reads. The terms, differential and referred to the input, are listed below in uVrms from 1 mHz and, after the slash, from 1 Hz, with the part of each ringamp term that comes from summing-node frequencies below 1 MHz (flicker) in parentheses.

| Term | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| kT/C of int1 | 70.1 | 65.6 | 65.6 | 75.2 |
| kT/C of int2 | 98.1 | 91.8 | 91.8 | 105.2 |
| int1's ringamps, sampled by C12 | 95.1 (72.2) / 83.4 (55.9) | 81.8 (64.4) / 73.0 (52.7) | 81.8 (64.4) / 73.0 (52.7) | 111.8 (80.8) / 96.9 (58.4) |
| int2's ringamps, integrating and sampled by Cfb | 62.1 (49.6) / 50.9 (34.6) | 61.6 (37.8) / 57.2 (30.1) | 61.6 (37.8) / 57.2 (30.1) | 78.9 (69.2) / 56.7 (42.2) |
| int2 holding, sampled by the ADC | 95.2 (49.6) / 88.3 (34.7) | 106.3 (37.7) / 103.8 (30.0) | 106.3 (37.7) / 103.8 (30.0) | 110.1 (69.4) / 95.5 (42.5) |
| int2's two terms together, as in the total | 95.6 (35.7) / 95.6 (35.7) | 115.4 (34.7) / 115.4 (34.8) | 115.4 (34.7) / 115.4 (34.8) | 100.0 (37.2) / 100.0 (37.2) |
| total, 0 to 5 MHz (the row) | 180.9 / 175.0 | 180.9 / 177.1 | 180.9 / 177.1 | 198.1 / 190.0 |
| noise_20k_uvrms, up to 20 kHz | 69.0 / 51.7 | 60.4 / 47.6 | 60.4 / 47.6 | 79.1 / 56.1 |

The noise row holds the temperature at 125 C at every corner, so ss_cold and ss_hot give the same estimate (tt's total equals theirs to 0.1 uVrms by chance). int2's two ringamp terms are taken together in the total, because the ADC's sample of int2 holding takes back the summing-node noise that int2 settled with, and int2's flicker cancels near DC. From 1 Hz, as before, the estimate read 176.1 uVrms at tt and 191.4 uVrms at ff_hot. From 1 mHz with int1's first second-stage NMOS (1.5/0.75) it read 204.6 uVrms at ff_hot, over the stretch goal, because half of int1's summing-node noise power from 1 mHz came from that device's flicker. int1 now takes it at 2.25/1.125 (design note "int1's second-stage NMOS for flicker"). Below 1 mHz the flicker appears as offset drift, with the input-referred rms per decade given below.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| input drift per decade below 1 mHz, uVrms | 38.14 | 30.26 | 30.26 | 47.50 |
| slope of the flicker below 1 Hz, f^-x | 1.180 | 1.171 | 1.171 | 1.187 |

The benches also print the figures below, which are not rows.

| Figure | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|
| phase at 20 kHz, degrees | -8.52 | -8.50 | -8.52 | -8.63 | function |
| int2 error when the ADC holds, mV | -0.0007 | -0.0241 | -0.0194 | -0.0304 | settling |
| int1 error at the phase end, alone, mV | -0.012 | 0.117 | 0.142 | -0.042 | int1_settling |
| en to ready, clock cycles | 115 | 115 | 115 | 115 | startup |
| supply current in reset, mA | 0.73 | 0.28 | 0.50 | 1.29 | startup |
| vcm less vdd/2, mV | -2.3 | -6.8 | -3.4 | 1.4 | startup |

The model bench takes the model's parameters from block benches at each corner: the ringamps' static transfer, their residual at the phase end after 60 mV steps in both directions over 0.48 V each side of vcm, int2's error on the ADC's sampler after its kick, and each integrator's top-plate reference against its own summing-node level. It then runs the model over 16384 samples of a 20.14 kHz tone and compares the model's 2 MHz attenuation with the whole filter's, which it simulates too, with a 5 ns step cap (design note "Function bench time kept at its 1 ns step"). The model's THD and the transistors' (function bench, one period of 20 kHz) are listed below.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| THD on the model, dBc | -70.9 | -71.3 | -74.0 | -81.0 |
| THD on transistors, dBc | -70.5 | -73.8 | -71.6 | -76.5 |
| attenuation at 2 MHz on the model, dB | 38.90 | 38.97 | 38.93 | 38.93 |
| attenuation at 2 MHz on transistors, same command, dB | 38.82 | 38.87 | 38.84 | 38.83 |
| vtop1 less int1's summing-node level, vtop2 less int2's, mV | 0.56, -0.61 | 0.36, -1.00 | -0.11, 1.58 | 0.37, -0.53 |

The planted faults and the checks that catch them are listed below.

| Fault | Slip | Caught by |
|---|---|---|
| sample_without_clock | sample gated by run twice, so it falls after p2 | sample_lead (clkgen bench): -0.52 ns at ss_hot |
| ca_unit_off_bus (int1.toml) | one CA unit cell off its bus in int1's layout | LVS |
| reset_one_cycle_short | the sequencer releases reset after 15 cycles | sequencer_bench (sequencer_sim): 12 failed checks |
| dead_zone_resistor_short | R_B drawn at 1.2 um instead of 12 um | thd on the model: -18.5 dBc at ss_cold |
| output_nmos_half_width (listed miss, no entry) | int2's slewing NMOS at 1 um instead of 2 um | nothing: the model's THD moves to -66.3 dBc at ss_hot, inside the row |
| output_pmos_half_width (listed miss, no entry) | the slewing PMOS at 4 um instead of 8 um | nothing: the model's THD reads -71.0 dBc at ss_cold and -75.8 dBc at ss_hot, inside the row |

The figures of the three caught filter faults come from the CI run of b9c1901. The listed misses come from `signoff sim signoff/filter.toml model --corner ss_cold,ss_hot` on a copy with the patch applied, on commit a0eba0d. The half-width NMOS was caught while int2's slewing NMOS was 1 um wide. int2 now takes 2 um, so the same slip leaves the first cut's width (design note "Planted slewing NMOS fault inside the THD row").

The ringamp block bench (`make ringamp`, on the circuit of b9c1901) prints each ringamp's settled gain over 0.35 V each side of vcm, in its own integrating network. int1's ringamp holds 62.8 dB to 66.3 dB at tt, 69.0 to 70.4 at ss_cold, 57.4 to 62.7 at ss_hot and 53.1 to 57.8 at ff_hot, and int2's 53.8 to 55.8, 61.9 to 65.0, 53.6 to 55.6 and 41.9 to 43.8, under the plan's 60 dB at the hot corners. int2's slewing PMOS carries its rest current, and at ff_hot both of its second-stage devices are in triode (design note "Ringamp gain at rest under 60 dB"). With the charge equations, the lowest of these gains move the response by -0.052 dB at 20 kHz and -0.217 dB at 200 kHz at ff_hot, and by -0.030 dB and -0.073 dB at most at the other corners (`python3 model/finite_gain.py` on the bench's logs). The model carries the measured gains, and every row holds.

The reference generator draws 112.2 uA at tt, 55.2 uA at ss_cold, 79.0 uA at ss_hot and 181.3 uA at ff_hot (`signoff sim signoff/filter.toml refgen --corner CORNER` on the circuit of b9c1901), against its budget of 120 uA at tt. Each top-plate reference is its integrator's ringamp cut in current: the input stage and clamp by 5 for int1 and by 3 for int2, and every stage after x1 to a quarter, by halving widths and putting copies in series so that each node keeps its capacitance. On its own bench each reference sits within 1.6 mV of the summing-node level of its integrator's full-size ringamp at every corner (design note "Top-plate replicas within the generator's budget"). Before, each reference was a whole ringamp and the generator drew 0.32 mA at tt.

CI on a clean clone of b9c1901 with an empty HOME took 30 min 53 s on 8 cores and 189.0 minutes of CPU time (the user time that `time` gives for .ci/run), on an otherwise idle machine.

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

spice/sequencer.spice names the compiled sequencer (make build) as $ROOT/build/sequencer.vvp. ngspice does not expand $ROOT, so a simulation outside the sign-off sets that path first.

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
