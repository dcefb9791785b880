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
     - ``make ringamp``: R1_RESULT
   * - R2
     - Standard-threshold transmission gates leave no device on near 0.9 V at
       ss_cold (about 20 kOhm), and input sampling distorts.
     - high
     - nfet_01v8_lvt 5/0.5 with pfet_01v8_lvt 12/0.35, sized at ss_cold.
     - ``make tgate``: R2_RESULT
   * - R3
     - Automatic d_cosim bridges switch at 1.65 V, so at ss_cold clk and en
       never cross and run never rises.
     - high
     - Explicit bridges at vdd/2 with a vdd high level in the sequencer
       wrapper.
     - startup bench, cycles from en to ready: R3_RESULT
   * - R4
     - Cd sampling V2 in p2 kicks the output the ADC reads.
     - medium
     - Cd across CB in p1, discharged in p2, and int2 measured after both
       edges with the switched ADC sampler.
     - settling bench: R4_RESULT
   * - R5
     - Uncrossed damping or a CMFB that samples in hold is positive feedback.
     - medium
     - Cfb crossed, Cd and CMFB on their own outputs in the integrating
       phase, CMFB in half units from both outputs.
     - function bench polarity and phase, startup bench DC output and common
       mode: R5_RESULT
   * - R6
     - A dead-zone residual takes the sign of the output and sets THD.
     - medium
     - Residual under 0.1 mV from both sides.
     - ``make ringamp``, residual_pos_uv and residual_neg_uv: R6_RESULT
   * - R7
     - The finite-gain table overstated the integrator leak five times.
     - medium
     - Table recomputed from charge conservation.
     - Model self-check, not built yet (listed in signoff/pending).
   * - R8
     - int1 holding in p1 sees a light, fast loop that no bench kicked.
     - medium
     - Holding and reset are stability cases, each window opened by a
       100 mV supply step.
     - stability bench: R8_RESULT
   * - R9
     - Reset holding the summing node and the output apart draws about
       3 mA and leaves a random output.
     - medium
     - One reset switch across CA and CB.
     - startup bench, supply current in reset: R9_RESULT
   * - R10
     - Settling loads understated (4.0 pF and 150 mV).
     - low
     - Budget against 4.0 pF and 150 mV.
     - settling bench at ss_cold: R10_RESULT
   * - R11
     - Offset margin too thin with a 16 um2 input PMOS.
     - low
     - Input PMOS of 64 um2 (LVT), 24-sample offset run.
     - offset bench: R11_RESULT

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
     - D1_RESULT
   * - D2
     - The ADC may still be sampling when p1 starts int2's next
       integration, and the benches read the output, not the sampler.
     - medium
     - sample falls before p2 ends (clkgen), the ADC switch opens within
       1 ns of sample falling, and gain figures come from the sampler's
       held voltage.
     - D2_RESULT
   * - D3
     - The drawn int1 has no configuration of kind analog, so DRC and LVS
       never run on it.
     - medium
     - signoff/int1.toml of kind analog with the layout script, DRC, LVS and
       extracted settling.
     - Not built yet: int1's layout and its configuration are listed in
       signoff/pending.
