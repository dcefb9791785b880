offset: output differential offset with the input shorted
* ============================================================================
* offset.sp  untrimmed output offset of one mismatch sample
* ============================================================================
* Both inputs at 0.9 V through their 2 kOhm sources. The held ADC samples are
* averaged from 6 us to 8 us, long after start-up has settled.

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
wrdata offset.txt v(heldp) v(heldn) v(xadcp.track)
.endc
.end
