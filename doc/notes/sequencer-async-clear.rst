Run falls at once when en is removed
====================================

The first ``tb/sequencer_tb.sv`` failed its run-edge check four times, each
time at the instant en was dropped while clk was high. Run is cleared
asynchronously by en, so it can fall in the middle of a high clock phase, and
the clock generator will then cut that phase short. This is accepted because
the whole filter is being reset at that moment. The check now applies only
while en is high, and every run change with en high still lands while clk is
low.
