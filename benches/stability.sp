stability: ringamp ripple in reset, hold and integration windows
* ============================================================================
* stability.sp  ringamps held active after slewing, three windows
* ============================================================================
* Windows, each opened by a 100 mV supply step:
*   reset     0.3 us to 2.3 us, en low, ringamps in unity feedback
*   p1 held   6.075 us to 8.075 us, clock stopped high (int1 holding)
*   p2 held   8.125 us to 10.125 us, clock stopped low (int1 integrating)
* A full-scale step at 4.5 us leaves every output away from common mode.

.param enable_at = 2.3u
.param hold_high_at = 6.075u hold_high_end = 8.075u hold_low_at = 8.125u hold_low_end = 10.125u

vsupply   supply 0 pwl(0 0 50n {vdd} 0.3u {vdd} 0.301u {vdd + 0.1}
+                    6.075u {vdd + 0.1} 6.076u {vdd} 8.125u {vdd} 8.126u {vdd + 0.1})

vsourcep  srcp 0 pwl(0 0.9 4.5u 0.9 4.501u 1.2)
vsourcen  srcn 0 pwl(0 0.9 4.5u 0.9 4.501u 0.6)

.include benches/harness.inc

.save v(xdut.v1p) v(xdut.v1n) v(voutp) v(voutn) v(clk)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 10.125u
wrdata stability.txt v(xdut.v1p) v(xdut.v1n) v(voutp) v(voutn) v(clk)
.endc
.end
