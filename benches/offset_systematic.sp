offset_systematic: output differential offset with no mismatch
* ============================================================================
* offset_systematic.sp  systematic output offset, no mismatch
* ============================================================================
* Both inputs at 0.9 V through their 2 kOhm sources, as in the offset bench.
* The held ADC samples are averaged from 6 us to 8 us. The output overshoots
* after reset and peaks near 5.5 us, so the window cannot start earlier. The
* post function fails when the two halves of the window differ by more than
* 0.02 mV and 2 % of the offset, so a run that has not settled cannot pass.

.param enable_at = 0.2u
.param hold_high_at = 1 hold_high_end = 1 hold_low_at = 1 hold_low_end = 1

vsupply   supply 0 pwl(0 0 50n {vdd})

vsourcep  srcp 0 0.9
vsourcen  srcn 0 0.9

.include benches/harness.inc

.save v(heldp) v(heldn) v(xadcp.track)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 8u
wrdata offset_systematic.txt v(heldp) v(heldn) v(xadcp.track)
.endc
.end
