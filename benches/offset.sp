offset: output differential offset with the input shorted
* ============================================================================
* offset.sp  untrimmed output offset of one mismatch sample
* ============================================================================
* Both inputs at 0.9 V through their 2 kOhm sources. The held ADC samples are
* averaged from 6 us to 8 us, long after start-up has settled.
*
* The time step is capped at 5 ns rather than 1 ns, which saves about a fifth
* of each of the 24 runs. With the input at DC the step moves the offset of a
* mismatch sample by 1 uV at most (0.6554 against 0.6555 mV and -0.9173
* against -0.9164 mV on samples 1 and 2 at tt).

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
tran 1n 8u 0 5n
wrdata offset.txt v(heldp) v(heldn) v(xadcp.track)
.endc
.end
