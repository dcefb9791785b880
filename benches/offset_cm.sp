offset_cm: output differential offset with the input shorted at a set common mode
* ============================================================================
* offset_cm.sp  offset bench at the input common mode input_cm
* ============================================================================
* offset.sp with both inputs at the parameter input_cm through their 2 kOhm
* sources, which make common_mode sets with --at. The deck has no default
* for it, so a run without it fails. No row reads this bench, so it runs
* without mismatch and gives the systematic offset. The held ADC samples are
* averaged from 6 us to 8 us.

.param enable_at = 0.2u
.param hold_high_at = 1 hold_high_end = 1 hold_low_at = 1 hold_low_end = 1

vsupply   supply 0 pwl(0 0 50n {vdd})

vsourcep  srcp 0 {input_cm}
vsourcen  srcn 0 {input_cm}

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
