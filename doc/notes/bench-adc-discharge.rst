ADC model discharging while it tracked
======================================

The first ADC model in the bench harness discharged its 2 pF to vdd/2 from a
free-running pulse. With the clock stopped low in the stability bench,
sample stayed high, so the discharge switch pulled the tracking capacitor,
and with it int2's output, every 100 ns. ``signoff sim signoff/filter.toml
stability --corner tt`` read 201 mV of ripple on int2. A series switch
that opens while sample is high then left 5.7 mV of clock feedthrough from
the still-toggling discharge switch. The discharge now follows clk through
a 10 ns RC delay and is gated by sample, so a stopped clock stops it, and
int2's ripple is 0.03 mV at tt.
