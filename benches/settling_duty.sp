settling: integrator outputs after their hardest phase edges, clock held, clock duty cycle from the corner
* ============================================================================
* settling_duty.sp  int1 and int2 settling after full-scale disturbances
* ============================================================================
* A full-scale differential step at 3 us drives every output near full
* scale by 4.9 us, where the phase edges see their largest disturbances.
* Each judged edge is followed by a stopped clock, so its output runs on to
* the settled value it is judged against:
*   p1 at 4.96 us   clock held high 4.975 us to 5.275 us, int2 after p1
*   p2 at 5.31 us   clock held low from 5.325 us to the end, int1 after p2,
*                   and int2 after p2 with the ADC still tracking
* At ss_cold these edges move int1 by up to 119 mV, int2 in p1 by 156 mV
* and int2 in p2 by 168 mV (the ADC's kick), within 4 % of the largest in
* a run of the step followed by a full-scale tone. post.py takes each
* edge's window from the running periods before its hold.

.param enable_at = 0.2u
.param hold_high_at = 4.975u hold_high_end = 5.275u hold_low_at = 5.325u hold_low_end = 1

vsupply   supply 0 pwl(0 0 50n {vdd})

vsourcep  srcp 0 pwl(0 0.9 3u 0.9 3.001u 1.2)
vsourcen  srcn 0 pwl(0 0.9 3u 0.9 3.001u 0.6)

.include benches/harness_duty.inc

.save v(xdut.p1) v(xdut.p2) v(sample) v(xdut.v1p) v(xdut.v1n) v(voutp) v(voutn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 5.625u 4.4u
wrdata settling.txt v(xdut.p1) v(xdut.p2) v(sample) v(xdut.v1p) v(xdut.v1n) v(voutp) v(voutn)
.endc
.end
