===================================================
Ringamp switched-capacitor Butterworth filter
===================================================

1 Description
=============

The filter is a second-order switched-capacitor Butterworth low-pass filter
on SKY130 (sky130A). It removes the switching ripple from the differential
current-sense and output-voltage signals of a multi-phase buck controller
before they reach the monitoring ADC. The corner is 200 kHz at a 10 MHz
clock, 2 MHz is attenuated by 36 dB or more, and the DC gain is one. The
filter runs from one supply of 1.62 V to 1.98 V over -40 C to 125 C.

Both integrators are pseudo-differential pairs of self-biased ring
amplifiers (ringamps) with bottom-plate sampling on MIM capacitors, so the
supply current is spent on capacitor size rather than on amplifier bias. The
output is a sampled voltage that is held for the ADC through p2, and the
sample output tells the ADC when to sample.

2 Block diagram
===============

The filter contains the two integrators, a clock generator, a reference
generator and a sequencer, connected as shown below.

::

    vinp ─┐      ┌────────── int1 ──────────┐      ┌────────── int2 ──────────┐
    vinn ─┴─ Cin ┤ ringamp P / N, CA, CMFB  ├─ C12 ┤ ringamp P / N, CB, Cd,   ├──┬── voutp
            ┌Cfb─┤ integrates on p2         │      │ CMFB, integrates on p1   │  └── voutn
            │    └──────────────────────────┘      └──────────────────────────┘  │
            └────────────────────────── V2, halves crossed ──────────────────────┘
    clk ─► clkgen ─► p1 p1d p2 p2d and complements, sample     refgen ─► vcm, vtop1, vtop2
    en  ─► sequencer ─► run (clkgen), reset (integrators), ready

int1 integrates the input on Cin and int2's output on Cfb during p2, with
the halves of the feedback crossed. int2 integrates int1's output through
C12 during p1, damped by Cd, and holds its output through p2 while the ADC
samples it. Each integrator sets its own output common mode with a switched
capacitor CMFB. The clock generator makes the non-overlapping phases, their
delayed copies for bottom-plate sampling and the sample output. The
reference generator supplies the common-mode reference vcm and a top-plate
reference for each integrator, vtop1 and vtop2. Each top-plate reference is
a copy of its integrator's ringamp cut in current (a fifth or a third of
the input stage's, a quarter after it) in unity feedback, so each summing
node settles within 2 mV of the level its top plates sampled and the top
plates bring little common-mode charge. The whole generator draws 112 uA
at tt. The sequencer is synthesized logic that starts the clock
generator, holds both integrators in reset and raises ready.

int1 is drawn (see section 8). int2, the clock generator, the reference
generator and the sequencer are schematics with estimated wire loads.

3 Pins
======

The pins of the top cell ``filter`` are listed below.

============  =========  ========================================================================================
Pin           Direction  Description
============  =========  ========================================================================================
vinp, vinn    input      differential input, common mode 0.6 V to 1.2 V, from a 2 kOhm source
voutp, voutn  output     differential output, held through p2, 1.2 Vpp differential full scale
clk           input      10 MHz clock, 45 % to 55 % duty cycle
en            input      asynchronous enable, low resets the filter, low while vdd ramps and after any supply dip
ready         output     high once the output has settled after enable (115 clock cycles after en)
sample        output     high during p2, when the ADC may sample, falls at least 2 ns ahead of p2
vdd, vss      supply     1.62 V to 1.98 V
============  =========  ========================================================================================

4 Operating conditions
======================

The filter is specified under the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 52 12 12 12 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Clock frequency
     -
     - 10
     -
     - MHz
   * - Clock duty cycle
     - 45
     - 50
     - 55
     - %
   * - Input common mode
     - 0.6
     -
     - 1.2
     - V
   * - Source resistance, each input
     -
     - 2
     -
     - kOhm
   * - Differential full scale, in and out
     -
     - 1.2
     -
     - Vpp
   * - ADC input, each output: capacitance, discharged to vdd/2 while clk
       is high, tracking through a transmission gate like the filter's own
       (LVT NMOS 5/0.5, PMOS 12/0.35)
     -
     - 2
     -
     - pF
   * - ADC switch opening after sample falls
     -
     -
     - 1
     - ns

The duty-cycle range is the one that ``make duty`` ran, with every row
held at 45 % and 55 % at ss_cold and ss_hot (the duty-cycle table). The
input common-mode range is the one that ``make common_mode`` ran, with the
function and offset benches at 0.6 V and 1.2 V at ss_cold and ff_hot (the
common-mode table). Both ran on the circuit of commit 460a1e3, before the
reference generator's replicas and int1's second-stage NMOS changed, and
neither was repeated on the present circuit.

The figures of section 6 are given at the four corners below, which hold
the supply and temperature extremes with the slow and fast devices.

=======  =======  ======  ======  ===========
Corner   Devices  Supply  Temp.   R and C
=======  =======  ======  ======  ===========
tt       tt       1.8 V   27 C    typical
ss_cold  ss       1.62 V  -40 C   high
ss_hot   ss       1.62 V  125 C   high
ff_hot   ff       1.98 V  125 C   low
=======  =======  ======  ======  ===========

5 Operation
===========

While en is low, the clock generator is stopped and both integrators are
held in reset. The sequencer synchronises the rising edge of en to clk,
starts the clock generator, releases the integrators after 16 clock cycles
of reset and raises ready 96 cycles later, 115 clock cycles after en in
all. The output is valid from ready onward. en may fall at any time and
resets the filter at once. en must be low while the supply ramps and until
vdd is within 1.62 V to 1.98 V, and again after a supply dip. With en high
through power-up the sequencer starts in an undefined state, and it can
hold both integrators in reset with ready high, or raise ready over
integrators that were never reset, until en is toggled.

Each clock period the output is updated in p1 and held through p2. sample
is high during p2. The ADC tracks the output while sample is high and must
open its sampling switch within 1 ns of sample falling, which comes at least
2 ns before p2 ends and int2 starts its next integration. The output common
mode is vdd/2 within 30 mV at every corner (output_cm, section 6.2).

6 Electrical characteristics
============================

6.1 Runs
--------

The figures below come from two runs on commit b9c1901. The CI run is
``signoff run`` of signoff/filter.toml and signoff/int1.toml, made by
.ci/run on a clean clone. The offset run is ``make offset100``, the offset
bench over 100 mismatch samples at tt.

Every whole-filter transistor bench simulates the capacitance-only
extraction of int1 with the other blocks as schematics, which the table
gives as "extracted int1". The noise estimate takes int1's extracted
summing-node and output wiring and schematic ringamps. The clock generator
bench uses schematic blocks only. The model rows run the real-number model
with parameters taken from block benches at the same corner.

6.2 Rows
--------

Every row of the sign-off is given in the table below with its limit, its
figure at each corner and the run and bench that made it. A row bounded at
tt only gives its other figures in parentheses, which are not judged.

.. list-table::
   :header-rows: 1
   :widths: 14 26 10 7 7 7 7 10 12

   * - Row
     - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Result
     - Source
   * - gain_200k
     - gain at 200 kHz, sampled output over input, dB
     - -3.5 to -2.5
     - -2.93
     - -2.95
     - -2.95
     - -3.04
     - met
     - extracted int1, CI run, response
   * - atten_2m
     - attenuation at 2 MHz, dB
     - 36 min
     - 38.86
     - 38.90
     - 38.88
     - 38.87
     - met
     - extracted int1, CI run, response
   * - function_tt
     - gain at 20 kHz, 1.2 Vpp differential, dB
     - -0.5 to 0.5 at tt
     - 0.095
     -
     -
     -
     - met
     - extracted int1, CI run, function
   * - function
     - gain at 20 kHz, 1.2 Vpp differential, dB
     - -0.5 to 0.5
     - 0.095
     - 0.055
     - 0.066
     - 0.099
     - met
     - extracted int1, CI run, function
   * - supply
     - average supply current, clock running, mA
     - 1.5 max at tt
     - 0.750
     - (0.303)
     - (0.526)
     - (1.323)
     - met
     - extracted int1, CI run, function
   * - settling_int1
     - int1 within 1 mV of its settled value after the phase edge, ns
     - 40 max
     - 27.1
     - 28.8
     - 34.2
     - 19.4
     - met
     - extracted int1, CI run, settling
   * - settling_int2
     - int2 within 1 mV of its settled value after either phase edge and before the ADC holds, ns
     - 40 max
     - 18.9
     - 35.9
     - 25.7
     - 20.2
     - met
     - extracted int1, CI run, settling
   * - settling (int1 alone)
     - int1 within 1 mV of its settled value, next stage as load, ns
     - 40 max
     - 26.8
     - 31.1
     - 36.0
     - 19.2
     - met
     - extracted int1, CI run, int1_settling
   * - noise
     - output noise 0 to 5 MHz referred to the input, at 125 C, uVrms (estimate, see 6.3)
     - 300 max
     - 180.9
     - 180.9
     - 180.9
     - 198.1
     - met
     - extracted int1 wiring, CI run, noise
   * - noise_stretch
     - as noise, stretch goal, uVrms (estimate, see 6.3)
     - 200 max
     - 180.9
     - 180.9
     - 180.9
     - 198.1
     - met
     - extracted int1 wiring, CI run, noise
   * - offset
     - output differential offset, sigma of 24 samples at tt, mV
     - 5 max at tt
     - 3.02
     -
     -
     -
     - met
     - extracted int1, CI run, offset
   * - (not a row)
     - output differential offset, sigma of 100 samples at tt, with its 95 % interval and the mean, mV
     -
     - 3.18 (2.79 to 3.69), mean 0.05
     -
     -
     -
     -
     - extracted int1, offset run
   * - offset_systematic
     - output differential offset with no mismatch, inputs shorted at 0.9 V, mV
     - -1 to 1
     - 0.00057
     - 0.00097
     - 0.00052
     - 0.00075
     - met
     - extracted int1, CI run, offset_systematic
   * - stability_int1p
     - peak-to-peak ripple of int1's P ringamp held active after slewing, mV
     - 1 max
     - 0.018
     - 0.012
     - 0.129
     - 0.165
     - met
     - extracted int1, CI run, stability
   * - stability_int1n
     - the same, int1's N ringamp, mV
     - 1 max
     - 0.018
     - 0.012
     - 0.129
     - 0.165
     - met
     - extracted int1, CI run, stability
   * - stability_int2p
     - the same, int2's P ringamp, mV
     - 1 max
     - 0.016
     - 0.005
     - 0.150
     - 0.195
     - met
     - extracted int1, CI run, stability
   * - stability_int2n
     - the same, int2's N ringamp, mV
     - 1 max
     - 0.016
     - 0.005
     - 0.150
     - 0.195
     - met
     - extracted int1, CI run, stability
   * - startup
     - supply ramp end to output settled within 1 %, us
     - 20 max
     - 7.75
     - 7.75
     - 7.75
     - 7.75
     - met
     - extracted int1, CI run, startup
   * - output_sign_dc
     - settled output for +300 mV differential DC input, mV
     - 280 to 320
     - 303.4
     - 301.8
     - 302.4
     - 303.6
     - met
     - extracted int1, CI run, startup
   * - output_cm
     - settled output common mode less vdd/2, mV
     - -30 to 30
     - -3.7
     - -8.9
     - -5.7
     - 7.7
     - met
     - extracted int1, CI run, startup
   * - vtop1_tracking
     - vtop1 less int1's settled summing nodes in the running filter, mV
     - -3 to 3
     - -0.02
     - 0.12
     - -0.11
     - -0.21
     - met
     - extracted int1, CI run, startup
   * - vtop2_tracking
     - vtop2 less int2's settled summing nodes in the running filter, mV
     - -3 to 3
     - -0.57
     - -0.84
     - 1.57
     - -0.48
     - met
     - extracted int1, CI run, startup
   * - output_sign_ac
     - +1 when the 20 kHz output is within 90 degrees of its input
     - +1
     - 1
     - 1
     - 1
     - 1
     - met
     - extracted int1, CI run, function
   * - thd_transistors
     - THD at 20 kHz, 1.2 Vpp differential, harmonics 2 to 5, dBc
     - -60 max
     - -70.5
     - -73.8
     - -71.6
     - -76.5
     - met
     - extracted int1, CI run, function
   * - sample_lead
     - sample falling ahead of p2 falling, worst edge, ns
     - 2 min
     - 4.29
     - 6.14
     - 6.46
     - 3.46
     - met
     - schematic, CI run, clkgen
   * - thd
     - THD at 20 kHz, 1.2 Vpp differential, on the model, dBc
     - -60 max
     - -70.9
     - -71.3
     - -74.0
     - -81.0
     - met
     - model, CI run, model
   * - thd_stretch
     - as thd, stretch goal, dBc
     - -70 max
     - -70.9
     - -71.3
     - -74.0
     - -81.0
     - met
     - model, CI run, model
   * - model_agreement
     - model against transistors on the 2 MHz attenuation, dB
     - 1 max
     - 0.079
     - 0.092
     - 0.091
     - 0.097
     - met
     - model and extracted int1, CI run, model
   * - sequencer_bench
     - failed checks of the self-checking bench
     - 0 max
     - 0
     -
     -
     -
     - met
     - RTL, CI run, sequencer_sim
   * - sequencer_reset
     - outputs still unknown after reset
     - 0 max
     - 0
     -
     -
     -
     - met
     - RTL, CI run, sequencer_sim
   * - sequencer_route
     - violations left after detailed routing
     - 0 max
     - 0
     -
     -
     -
     - met
     - gate level, CI run, sequencer_flow
   * - sequencer_setup_slow
     - worst setup slack, slow corner, 5 % derate, ns
     - 0 min
     - 9.332
     -
     -
     -
     - met
     - gate level, CI run, sequencer_flow
   * - sequencer_hold_slow
     - worst hold slack, slow corner, 5 % derate, ns
     - 0 min
     - 0.526
     -
     -
     -
     - met
     - gate level, CI run, sequencer_flow
   * - sequencer_setup_fast
     - worst setup slack, fast corner, 5 % derate, ns
     - 0 min
     - 9.710
     -
     -
     -
     - met
     - gate level, CI run, sequencer_flow
   * - sequencer_hold_fast
     - worst hold slack, fast corner, 5 % derate, ns
     - 0 min
     - 0.126
     -
     -
     -
     - met
     - gate level, CI run, sequencer_flow

The sequencer rows have no process corner. The sequencer's RTL testbench
runs in Icarus, and the flow times the routed sequencer at its own slow and fast
Liberty corners, so its slacks stand in the tt column.

Every row is met at every corner it is judged at, and both stretch goals
are met: noise_stretch by 1.9 uVrms at ff_hot, with the estimate taken from
1 mHz, and thd_stretch by 0.9 dB at tt. With the ADC input of section 4 and
a 50 % clock, the transistor THD of the function bench is -70.5 dBc or
lower at every corner too. The THD rows on the model and on transistors,
int2's settling and int2's error when the ADC holds are taken with this ADC
input. A stiffer ADC switch kicks int2 harder, and the transistor THD at
ss_cold then fails the -70.5 dBc of this statement.

6.3 Noise estimate
------------------

ngspice has no periodic noise analysis, so the noise figure is an estimate
and not a simulation of the running filter. It adds 2kT/C of every switched
capacitor to each ringamp's noise spectrum, taken by .noise from 1 mHz to
10 GHz on its summing node at its settled operating point, in the network
of its own sampling instant. 1 mHz is about 17 minutes of observation.
Each spectrum is shaped by its node's transfer to the output from the
loop's charge equations and folded at the 10 MHz clock, and the whole is
referred to the input over 0 to 5 MHz. The same estimate up to 20 kHz,
where the monitor reads, is given as noise_20k_uvrms. The terms at tt and
ff_hot, both at 125 C, are listed below from 1 mHz and, after the slash,
from 1 Hz, with the part of each ringamp term from summing-node
frequencies below 1 MHz (flicker) in parentheses.

=================================================  ===========================  ===========================
Term, uVrms                                        tt                           ff_hot
=================================================  ===========================  ===========================
kT/C of int1                                       70.1                         75.2
kT/C of int2                                       98.1                         105.2
int1's ringamps, sampled by C12                    95.1 (72.2) / 83.4 (55.9)    111.8 (80.8) / 96.9 (58.4)
int2's ringamps and int2 holding for the ADC       95.6 (35.7) / 95.6 (35.7)    100.0 (37.2) / 100.0 (37.2)
Total, 0 to 5 MHz                                  180.9 / 175.0                198.1 / 190.0
Up to 20 kHz (noise_20k_uvrms)                     69.0 / 51.7                  79.1 / 56.1
=================================================  ===========================  ===========================

int2's two ringamp terms are taken together, because the ADC's sample of
int2 holding takes back the summing-node noise that int2 settled with, so
int2's flicker cancels near DC. Below 20 kHz the estimate is set by int1's
ringamps, whose flicker noise reaches the output with the DC gain of
int1's offset, (Cin + Cfb + Ccmfb)/Cfb, about 2.5 for each half.

Flicker noise below 1 mHz appears as slow offset drift. Its spectra fall as
f^-1.17 to f^-1.19 below 1 Hz, and each decade below 1 mHz adds the input
drift in the table below, in uVrms, a little more in each further decade.

=================================================  ======  =======  ======  ======
Figure                                             tt      ss_cold  ss_hot  ff_hot
=================================================  ======  =======  ======  ======
input drift per decade below 1 mHz, uVrms          38.1    30.3     30.3    47.5
=================================================  ======  =======  ======  ======

6.4 Other figures
-----------------

The benches also print the figures below, which no row bounds. They come
from the CI run.

=================================================  ======  =======  ======  ======  ==========
Figure                                             tt      ss_cold  ss_hot  ff_hot  Bench
=================================================  ======  =======  ======  ======  ==========
phase at 20 kHz, degrees                           -8.52   -8.50    -8.52   -8.63   function
int2 error when the ADC holds, mV                  -0.001  -0.024   -0.019  -0.030  settling
en to ready, clock cycles                          115     115      115     115     startup
supply current in reset, mA                        0.73    0.28     0.50    1.29    startup
vcm less vdd/2, mV                                 -2.3    -6.8     -3.4    1.4     startup
=================================================  ======  =======  ======  ======  ==========

7 Typical characteristics
=========================

The curves below are generated by doc/plots.py from the runs of section 6.1
(``make datasheet``). Each footnote names the command of the run it was
drawn from and the repository paths of its inputs.

The model's frequency response at tt is shown below with the transistor
figures at 200 kHz and 2 MHz at every corner and the limits of gain_200k and
atten_2m. The model was run through its tone driver at 0.6 Vpp differential,
each tone over a whole number of its periods and of the clock, and the gain
is the single-bin DFT of output over input.

.. image:: datasheet_response.png

The model's output spectrum at 20 kHz and 1.2 Vpp differential is shown
below at tt and ss_cold, from the model bench's own records. It is the
windowless DFT of the coherent record, with harmonics 2 to 5 circled. The
floor is the model's 2kT/C noise.

.. image:: datasheet_spectrum.png

The settling of int1 after the p2 edge at tt is shown below, with the clock
held after the edge so that the settled value can be read. The lower plot
gives each output's distance from its settled value with the 1 mV band and
the 40 ns limit.

.. image:: datasheet_settling.png

The output offset over the 24 mismatch samples of the offset row and the
100 samples of the offset run at tt is shown below, against a normal curve
of the 5 mV sigma limit.

.. image:: datasheet_offset.png

8 Layout
========

int1 is drawn as one half placed twice, mirrored about the centre line,
with its capacitor array above the ringamps and switches. It measures
237.0 um by 435.5 um (103,218 um2), and is checked by DRC and LVS and
extracted in signoff/int1.toml. Every coupling of its extraction agrees
with its mirror image in the other half within the bound of its class
(``make balance``, in CI). On commit b9c1901 the couplings of the top
plates and summing nodes to the switching lines are equal in both halves,
and the worst pair, the summing nodes, differs by 1.16 fF in total. The
plot below is drawn by ``make layout``.

.. image:: int1_layout.png
