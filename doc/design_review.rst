=============================
Design review of the filter
=============================

1 Scope
=======

The plan was reviewed before design work, and a second review of the plan
followed. Each finding below is a concrete failing case worked through the
plan. The table gives its severity, the fix taken into the design, and the
run that covers it with its latest result. Figures name the command that
made them. A run not yet made is marked as not run.

2 First review
==============

The first review found the following faults.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - R1
     - Second stage in standard devices: trip current spans about 280 times
       from ss_cold to ff_hot, so the dead zone vanishes cold and swamps the
       supply hot.
     - high
     - Second stage and output pair in LVT devices, R_B with resistive loads
       to the rails chosen across corners.
     - ``make ringamp``: at ss_cold gain 71.5 dB to 72.6 dB, ringing 0.00004 mV, residual -152 uV from below (misses 0.1 mV, see ringamp-ss-cold-settling); at ff_hot gain 64.3 dB to 68.0 dB, ringing 0.016 mV, residual 0.065 uV. Whole-filter ringing is 0.2 mV at most at every corner (stability bench).
   * - R2
     - Standard-threshold transmission gates leave no device on near 0.9 V at
       ss_cold (about 20 kOhm), and input sampling distorts.
     - high
     - nfet_01v8_lvt 5/0.5 with pfet_01v8_lvt 12/0.35, sized at ss_cold.
     - ``make tgate``: worst on-resistance at ss_cold 1892 Ohm at 0.855 V (404 Ohm at best); 681 Ohm at tt, 561 Ohm at ff_hot. The skew corners are not run yet.
   * - R3
     - Automatic d_cosim bridges switch at 1.65 V, so at ss_cold clk and en
       never cross and run never rises.
     - high
     - Explicit bridges at vdd/2 with a vdd high level in the sequencer
       wrapper.
     - startup bench, cycles from en to ready: 115 cycles from en to ready at ss_cold, tt and ff_hot (2 + 16 + 96, plus the synchroniser phase of en).
   * - R4
     - Cd sampling V2 in p2 kicks the output the ADC reads.
     - medium
     - Cd across CB in p1, discharged in p2, and int2 measured after both
       edges with the switched ADC sampler.
     - settling bench: int2 settles to 1 mV in 35.6 ns after p1 and 37.2 ns after p2 at ss_cold, 17.3 ns and 21.5 ns at tt, 16.9 ns and 20.8 ns at ff_hot.
   * - R5
     - Uncrossed damping or a CMFB that samples in hold is positive feedback.
     - medium
     - Cfb crossed, Cd and CMFB on their own outputs in the integrating
       phase, CMFB in half units from both outputs.
     - function bench polarity and phase, startup bench DC output and common
       mode: polarity +1 and phase -8.5 degrees at 20 kHz (tt, ss_cold); DC output +303.8 mV, +300.9 mV and +304.5 mV for +300 mV in at tt, ss_cold and ff_hot, output common mode within 25 mV of vdd/2.
   * - R6
     - A dead-zone residual takes the sign of the output and sets THD.
     - medium
     - Residual under 0.1 mV from both sides.
     - ``make ringamp``, residual_pos_uv and residual_neg_uv: under 0.1 uV both ways at tt and ff_hot; +2.6 uV and -152 uV at ss_cold on the first cut. The model bench now walks each integrator's network over 0.48 V each side of vcm in 60 mV steps, up and then down, and the model applies each residual with the sign of its approach: the worst residual at the phase end is 3.4 uV for int1 and 0.4 uV for int2 at ss_cold, 4.8 uV at ss_hot, far under the 0.1 mV allowed.
   * - R7
     - The finite-gain table overstated the integrator leak five times.
     - medium
     - Table recomputed from charge conservation.
     - ``make model_check``: the model with A = 100, 300 and 1000 against the finite-gain response of the same charge equations, within 0.002 dB at 20 kHz and 200 kHz (A = 300: -0.074 dB and -0.141 dB from infinite gain). The plan's table agrees at 20 kHz (-0.07 dB) but gives -0.11 dB at 200 kHz, because it left Cd off int2's summing node, so the check compares with the recomputed figures.
   * - R8
     - int1 holding in p1 sees a light, fast loop that no bench kicked.
     - medium
     - Holding and reset are stability cases, each window opened by a
       100 mV supply step.
     - stability bench: worst ripple over the reset, p1-held and p2-held windows 0.029 mV at tt, 0.018 mV at ss_cold, 0.196 mV at ff_hot. The first cut rang at 24 mV while holding, see integrator-hold-limit-cycle.
   * - R9
     - Reset holding the summing node and the output apart draws about
       3 mA and leaves a random output.
     - medium
     - One reset switch across CA and CB.
     - startup bench, supply current in reset: 0.70 mA in reset at tt, 0.24 mA at ss_cold, 1.34 mA at ff_hot, the same as the running filter; the outputs leave reset at the trip point.
   * - R10
     - Settling loads understated (4.0 pF and 150 mV).
     - low
     - Budget against 4.0 pF and 150 mV.
     - settling bench at ss_cold: int1 29.0 ns, int2 37.2 ns at ss_cold, inside the 40 ns row but int2 over the 30 ns budget.
   * - R11
     - Offset margin too thin with a 16 um2 input PMOS.
     - low
     - Input PMOS of 64 um2 (LVT), 24-sample offset run.
     - offset bench: sigma 4.68 mV over 24 samples at tt, inside the 5 mV row but over the 3.5 mV design target.

3 Second review
===============

The second review found the following faults in the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - D1
     - Every branch is non-inverting per half, but the plan's equations
       invert, and no row sees the sign of the output.
     - medium
     - H(z) = +b z^-1 / (...) in the capacitor script. The function bench
       prints the output phase against the input and a polarity, and the
       startup bench prints the DC output for a +0.3 V input.
     - Fixed. The project rows output_sign_dc (startup.dc_out_mv from 280 mV to 320 mV) and output_sign_ac (function.polarity of +1) hold it at every corner; the runs above give +300.9 mV to +304.5 mV and +1. The model's self-check (``make model_check``) fails unless +0.300 V DC in gives +0.300 V out within 1 %, and reads +0.3000 V; a planted inverted Cin makes exactly that check fail (tests/test_model.py).
   * - D2
     - The ADC may still be sampling when p1 starts int2's next
       integration, and the benches read the output, not the sampler.
     - medium
     - sample falls before p2 ends (clkgen), the ADC switch opens within
       1 ns of sample falling, and gain figures come from the sampler's
       held voltage.
     - Fixed. sample leads p2 by 6.14 ns, 4.29 ns and 3.46 ns at ss_cold, tt and ff_hot (clkgen bench), held by the project row sample_lead (2 ns or more at every corner); the response, function, startup and offset figures are read from the sampler 1 ns after its switch opens.
   * - D3
     - The drawn int1 has no configuration of kind analog, so DRC and LVS
       never run on it.
     - medium
     - signoff/int1.toml of kind analog with the layout script, DRC, LVS and
       extracted settling.
     - Fixed. signoff/int1.toml (kind analog) runs DRC with KLayout's deck
       and Magic's rules, LVS, capacitance-only extraction and the
       int1_settling bench at the four locked corners on the extracted int1.

4 Review of the first cut
=========================

The first cut was reviewed as built. The findings below were closed by the
runs named in section 5, on the extracted int1 where the figure says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - R12
     - The settling figure took the output's value at the window's end as
       its final value, so a slowly moving output could not fail; int2
       after p2 at ss_cold read 37.2 ns while 2.4 mV short when the ADC
       held.
     - high
     - Each judged edge is followed by a stopped clock, and the output is
       judged against the value it settles to then; an output outside
       1 mV at its window's end reads over the row's limit.
     - settling bench and its unit tests (an exponential 2 mV short at the
       window's end reads over 40 ns). Settling bench, int1 / int2 in ns:
       25.8 / 22.7 ns at tt, 30.1 / 36.4 ns at ss_cold,
       34.0 / 34.0 ns at ss_hot, 20.5 / 19.4 ns at ff_hot, int1
       extracted.
   * - R13
     - THD at ss_cold -51.6 dBc: int2 did not recover from the ADC
       sampler's kick before the ADC held, through a weak output PMOS.
     - high
     - A gated slewing pair beside the weak holding pair in every ringamp,
       off in reset and while int1 holds; the x1 clamp widened against the
       second-stage wiring; int2's input PMOS cut to 16/1. Transistor THD
       is the project row thd_transistors.
     - function bench, thd_20k_dbc: -72.5 dBc at tt, -63.5 at
       ss_cold, -69.3 at ss_hot, -71.2 at ff_hot. Ringamp
       bench, int2 hold after the ADC kick: 22.6 ns, 39.3 ns and 15.8 ns at tt, ss_hot and
       ff_hot. The model bench reads int2's error on the ADC's sampler
       after the kick at 17 levels, and the model's THD is -72.5 dBc at
       tt, -64.6 at ss_cold, -69.4 at ss_hot and -72.9 at ff_hot, within
       1.7 dB of the transistors (row thd). The output NMOS of the
       slewing pair at half width reads -59.8 dBc at ss_cold and -49.6 at
       ss_hot on the model (fault output_nmos_half_width).
   * - R14
     - Settling at the crossings: int1 47 ns at ss, 1.62 V, 125 C and at
       fs, 1.62 V, -40 C.
     - high
     - ss_hot added to the locked corners; the ringamp fix of R13.
     - every row at ss_hot (section 5); the crossings table (Crossings of the ranges, section 2): every settling row met at the six crossings, worst 32.8 ns and 35.8 ns at sf_cold.
   * - R15
     - Offset: the x1 clamp and the second stage carried nearly half of the
       trip-point variance; 4.68 mV measured.
     - medium
     - Clamp and second stage enlarged at the same W/L, int1's input NMOS
       16/2; trip-point sigma budgeted device by device in ringamp.spice.
     - offset bench, 24 samples at tt: 3.86 mV. 100 samples
       (make offset100): sigma 4.04 mV, 95 % interval 3.55 mV to 4.70 mV,
       mean -2.85 mV; the 3.5 mV design target is not met.
   * - R16
     - The noise estimate's loads were not those of the sampling instants,
       and Cd was counted twice.
     - low
     - Each ringamp term taken in the network of its own sampling instant
       (int1 into C12's branch, int2 integrating into Cfb, int2 holding
       with the ADC's 2 pF), Cd once, and every term printed.
     - noise bench: 198.8 uVrms at tt, 175.4 at ss_cold and
       ss_hot, 230.1 at ff_hot; the 200 uVrms stretch goal is
       met at tt, ss_cold and ss_hot and missed at ff_hot.
   * - R17
     - MIM instances carried mult=, which cap_mim_m3_1 does not take.
     - low
     - mult dropped; only m multiplies.
     - LVS of int1 (signoff/int1.toml): match.
   * - R18
     - The loop's charge equations were written twice.
     - low
     - model/loop.py holds them; the capacitor script and the noise
       estimate import it.
     - tests/test_design_scripts.py: DC gain +1 and H(z) at 200 kHz from
       the stepped equations. ``make model_check``: the ideal model against
       H(z) from model/loop.py at 20 kHz, 100 kHz, 200 kHz, 500 kHz, 1 MHz
       and 2 MHz, equal within 0.0001 dB (-2.985 dB at 200 kHz, -38.99 dB
       at 2 MHz).
   * - R19
     - The model's first cut read int2's hold error on the output, not on
       the ADC's sampler, kept every output at vdd/2 and clamped its
       tables at 0.3 V. Its THD was -69.7 dBc at ss_cold against -63.5 dBc
       and -78.5 dBc at ff_hot against -71.2 dBc on transistors. Probed at
       ff_hot, int1's and int2's outputs sit 148 mV and 114 mV above
       vdd/2.
     - medium
     - Hold error read on the sampler after its switch opens; the
       common-mode charge that the top plates bring from vtop (top1, top2)
       and Cd's share of it carried in the charge equations; tables over
       0.48 V each side of vcm. Design notes "Model hold error read on the
       output instead of the ADC's sampler" and "Model common mode".
     - model bench at the four corners: THD within 1.7 dB of the
       transistors' (above), 2 MHz attenuation within 0.1 dB (row
       model_agreement: 0.082, 0.097, 0.088 and 0.053 dB at tt, ss_cold,
       ss_hot and ff_hot).

5 Review of the finished specification
======================================

The filter as signed off was reviewed again, by a rerun of its CI and by
reading its netlists, layout script, benches, noise estimate, model and
datasheet, with probes of int1's ringamp noise from 1 Hz, of int1's
extraction and of the references in the running filter. Its findings and
their fixes are listed below. R26, the power-on state of the sequencer, is
left to the work that draws the reference generator.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - R20
     - The noise estimate ran each ringamp's .noise from 1 kHz and turned
       its rms into white charge, so flicker noise was left out, while
       int1's summing-node noise reaches V2 at low frequency with the DC
       gain of its offset, 2.5 a half.
     - high
     - Each ringamp's spectrum taken from 1 Hz on its summing node, shaped
       by the node's transfer to V2 from the loop module and folded at the
       clock; int1's network takes int1's extracted summing-node wiring;
       every term printed with its part below 1 MHz, and the estimate from
       1 Hz to 20 kHz (noise_20k_uvrms) beside the row. int2's ringamps
       take a 16/2 input NMOS for the flicker that the ADC samples.
     - tests/test_noise.py (a 1/f-plus-white spectrum against its
       integral worked in closed form). Noise bench: 176.1 uVrms at tt, 177.9 at ss_cold and ss_hot
       (both at 125 C), 191.4 at ff_hot, with int1's ringamp term 85.7
       uVrms at tt, 59.5 of it flicker; noise_20k_uvrms 55.3 at tt and
       61.3 at ff_hot. With flicker and the first int2 the estimate read
       206.5 and 235.8 uVrms at tt and ff_hot.
   * - R21
     - int1's layout was not mirror-symmetric: twins differed by up to
       47 fF, and the filter with no mismatch read -3.37 mV of output
       offset at tt and -6.07 mV at ff_hot.
     - high
     - int1 redrawn as one half placed twice about the centre line, each
       half's tracks to spines on its own side, bus and inner tracks packed
       from the centre out with each net beside its twin. Project row
       offset_systematic (-1 mV to +1 mV at every corner).
     - ``make balance`` (in CI): worst pair sum, 1.16 fF apart, against
       2 fF. offset_systematic: -0.00005 mV at tt, -0.00003 at ss_cold, +0.00016 at ss_hot and
       -0.00018 at ff_hot. Before the redraw, -3.37 mV and -6.07 mV at tt
       and ff_hot; the redrawn int1 with the old vtop gave -0.006 mV and
       -0.020 mV. ``make offset100``: sigma 3.61 mV (95 % interval 3.17 mV to 4.20 mV), mean -0.02 mV, was 4.04 mV and -2.85 mV.
   * - R22
     - vtop was a replica of int1's input stage, so int2's summing node
       settled 25 mV to 60 mV from it, and the output common mode sat up to
       119 mV above vdd/2.
     - medium
     - A top-plate reference for each integrator, its own ringamp in unity
       feedback (vtop1, vtop2). Project row output_cm (-30 mV to +30 mV at
       every corner).
     - model bench, top1 and top2: 0.02 and 0.07 mV at tt, 0.02 and 0.04 at
       ss_cold, 0.00 and 0.01 at ss_hot, -0.05 and -0.21 at ff_hot (were
       -11.1 and -40.3 mV at tt, -30.8 and -59.6 mV at ff_hot). output_cm: -4.0 mV at tt, -8.8 at ss_cold, -3.4 at ss_hot,
       +6.0 at ff_hot (were +59 and +119 mV at tt and ff_hot).
   * - R23
     - The datasheet gave an input common mode of 0.6 V to 1.2 V that no
       run backed.
     - medium
     - The function and offset benches run at both ends of the range.
     - ``make common_mode`` (the common-mode table): gain 0.051 dB to
       0.099 dB, THD -73.9 dBc to -76.6 dBc, offset with no mismatch under
       0.3 uV, at 0.6 V and 1.2 V at ss_cold and ff_hot; the range stays
       0.6 V to 1.2 V.
   * - R24
     - The generated plots printed machine paths in their footers.
     - low
     - Footnotes name each run by its command and its inputs by their
       repository paths.
     - tests/test_plots.py; ``make datasheet``.
   * - R25
     - THD at the slow corners followed the length of p1: at a 55 % duty
       cycle the function bench read -57.5 dBc at ss_cold.
     - high
     - int2's ringamps take their own second-stage string (7 kOhm and
       19 kOhm outer resistors) and a 2 um slewing NMOS, so both directions
       of the ADC kick recover at the slow corners and the integration
       finishes in a shorter p1.
     - ``make duty`` (the duty-cycle table): every row holds at 45 %
       and 55 % at ss_cold and ss_hot: THD -75.8 and -68.0 dBc at ss_cold,
       -71.7 and -70.3 dBc at ss_hot, int2 settling 36.0 ns at worst. At
       50 % the transistor THD is -73.3 dBc at ss_cold (was -63.5).
   * - R27
     - The vcm divider carried about 20 uS of switched plates, and vcm sat
       -20 mV to +33 mV from vdd/2.
     - medium
     - Divider legs cut to a quarter (about 21 kOhm, 43 uA at tt); with the
       references of R22 the plates bring little net charge.
     - startup bench, vcm_mv: -2.2 mV at tt, -6.3 at ss_cold, -3.2 at ss_hot,
       +1.3 at ff_hot, averaged over whole clock periods from ready; +52.5
       mV at ff_hot before, with the first references.

6 Review of the redesign for flicker and the stretch goals
==========================================================

The filter as redesigned for flicker noise, a mirrored int1, a reference
for each integrator and the stretch goals was reviewed by a rerun of its CI
and by probes of the ringamps at rest, the reference generator, a doctored
copy of int1's extraction and the noise spectra below 1 Hz. Its findings
and their fixes are listed below. R28 and R32 to R35 concern the power
states, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - R28
     - A ringamp has no bias to turn off, and a switch on a block's supply
       back-feeds it through the input switches' n-wells.
     - high
     - Power-down devices in every block before the remaining blocks are
       drawn.
     - not built yet
   * - R29
     - The balance test passed 2 fF on any pair, while 1.75 fF from cfbtopp
       to p1 gave +6.2 mV of systematic offset at tt.
     - medium
     - Each coupling is held to the bound of its class: 0.2 fF for the top
       plates and summing nodes against the switching lines and for the
       other nets of a half against the edges that open the top plates
       (0.92 mV at ff_hot with Cfb at cap low), summed over both classes,
       and 2 fF for the rest.
     - ``make balance`` (in CI): top plate to switching 0.000 fF, opening
       edge -0.045 fF (0.079 fF summed), quiet 0.990 fF (sump and sumn to
       vss), totals 1.16 fF. tests/test_balance.py: 0.5 fF planted from
       cfbtopp to p1 on a copy of the extraction fails, as does each class
       just past its bound.
   * - R30
     - int2's ringamp rests on its slewing PMOS, and its settled gain is
       41.8 dB to 43.8 dB at ff_hot against the plan's 60 dB.
     - low
     - The gain the ringamps have is given with the response error it
       leaves, and the comments say how each ringamp rests. int2's string
       was not re-centred.
     - ringamp block bench at every corner (it now finishes at ss_cold),
       settled gain over 0.35 V each side: int2 53.8 dB to 55.8 dB at tt,
       61.9 to 65.0 at ss_cold, 53.6 to 55.6 at ss_hot and 41.9 to 43.8 at
       ff_hot; int1 62.8 to 66.3, 69.0 to 70.4, 57.4 to 62.7 and 53.1 to
       57.8. ``model/finite_gain.py`` on those runs: at ff_hot the lowest
       gains leave -0.052 dB at 20 kHz and -0.217 dB at 200 kHz, and at
       the other corners -0.030 dB and -0.073 dB at most.
   * - R31
     - The noise estimate started at 1 Hz, while flicker keeps rising below
       it.
     - low
     - The estimate starts at 1 mHz, every term is printed from 1 Hz beside
       it, and the flicker below 1 mHz is given as input drift per decade.
       int1's second-stage NMOS is drawn at 2.25/1.125 to bring the estimate
       under the stretch goal again.
     - noise bench (in CI), from 1 mHz and from 1 Hz: 180.9 / 175.0, 180.9 / 177.1, 180.9 / 177.1, 198.1 / 190.0 at tt, ss_cold, ss_hot and ff_hot uVrms;
       input drift per decade below 1 mHz 38.14, 30.26, 30.26, 47.50 uVrms. With int1's
       1.5/0.75 device the estimate read 204.6 uVrms at ff_hot from 1 mHz.
       tests/test_noise.py (a 1/f-plus-white spectrum from 1 mHz against
       its closed-form integral, and the drift figure).
   * - R32
     - An RC power-on clear releases after a time, not at a supply level.
     - high
     - A level-sensing power-on clear with an RC as glitch filter.
     - not built yet
   * - R33
     - The sequencer can wake in states that never recover.
     - high
     - Reset and ready decoded from one counter.
     - not built yet
   * - R34
     - A ringamp cannot be turned off by its own gates.
     - medium
     - The ringamps and replicas on a switched rail of their own.
     - not built yet
   * - R35
     - idd_off cannot see the co-simulated sequencer.
     - medium
     - The gates ahead of the bridge as kit cells, and the logic's leakage
       and clock power from the kit's Liberty.
     - not built yet
   * - R36
     - The reference generator drew about 0.32 mA at tt against its budget,
       because each top-plate reference was a whole ringamp.
     - medium
     - Each replica is its integrator's ringamp cut in current: the input
       stage and clamp by 5 (int1) or 3 (int2), everything after x1 to a
       quarter by halving widths and putting copies in series. Project rows
       vtop1_tracking and vtop2_tracking (-3 mV to +3 mV at every corner).
     - refgen bench: 112.2, 55.2, 79.0 and 181.3 uA at tt, ss_cold, ss_hot and ff_hot (319.3
       uA at tt before); startup bench (in CI), vtop1 and vtop2 less their
       summing nodes: -0.02 and -0.57; 0.12 and -0.84; -0.11 and 1.57; -0.21 and -0.48 at tt, ss_cold, ss_hot and ff_hot mV.

7 Review of the datasheet
=========================

The datasheet was read against the ADC input, the power-up and the
netlists that a user brings. The finding is listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - R37
     - The datasheet named neither the ADC input behind its THD and int2
       figures nor en low through power-up, and the sequencer netlist's
       $ROOT path fails outside sign-off.
     - medium
     - Stated in the datasheet and the README.
     - documents only, not run

8 Runs
======

The results of sections 2 and 3 were made on 2026-12-20 on the first cut,
on the schematic with estimated wire loads. The filter benches ran one bench
at one corner with ``signoff sim signoff/filter.toml BENCH --corner CORNER``
(response, function, settling, noise, stability and startup at tt, ss_cold
and ff_hot, offset at tt with its 24 samples). The block benches ran with
``make ringamp``, ``make tgate`` and ``make refgen``, each at the three
corners, and the clkgen bench with ``signoff sim signoff/filter.toml clkgen
--corner CORNER``. Those figures describe the first cut and were not
repeated on the present circuit, whose figures are in the README's results.

The results of section 4 were made on 2026-12-21 on the circuit of commit
96303f4, with int1 extracted, by the same commands at tt, ss_cold, ss_hot
and ff_hot, and by ``signoff sim signoff/int1.toml int1_settling --corner
CORNER``. The crossings were run with ``signoff sim sweeps/crossings.toml
BENCH --corner CROSSING`` (the crossings table).

The model figures in sections 2 to 4 were made on 2026-12-21 with ``signoff
sim signoff/filter.toml model --corner tt,ss_cold,ss_hot,ff_hot`` on the
circuit of commit 485bbfc and the model of commit 3ebd018, and the planted
faults with the same command on a copy with the fault's patch applied. The
model's self-check is ``make model_check``. The transistor THD beside them
is the CI run of 485bbfc.

The results of section 5 come from the CI run of commit 460a1e3 (.ci/run
on a clean clone, ``signoff run`` of signoff/filter.toml and
signoff/int1.toml) unless the row names another command. The cases of
``make duty`` and ``make common_mode`` were run on the circuit of commit
a0eba0d, which 460a1e3 keeps, and ``make offset100`` on commit 460a1e3.

The results of section 6 come from the CI run of commit b9c1901 (.ci/run on
a clean clone) unless the row names another command. The block benches ran
one corner at a time with ``signoff sim signoff/filter.toml BENCH --corner
CORNER`` on the circuit of b9c1901: the reference generator's bench, and
the ringamp bench for the gains. The crossings of the ranges were run on the
same circuit with ``make crossings`` (the crossings table).
