settling: integrator outputs after each phase edge
* ============================================================================
* settling.sp  int1 and int2 settling after full-scale disturbances
* ============================================================================
* A full-scale differential step at 3 us, back at 5 us, then a full-scale
* 150 kHz tone, so the edges see both a large step and steady swing.
* A phase ends 1 ns before its line falls, before its switches begin to open,
* and int2's hold in p2 ends 1 ns before sample falls and the ADC holds. The
* ADC switch then kicks the output, which is not read again before p1.

.param enable_at = 0.2u
.param hold_high_at = 1 hold_high_end = 1 hold_low_at = 1 hold_low_end = 1

vsupply   supply 0 pwl(0 0 50n {vdd})

vstepp    srcp tonep pwl(0 0.9 3u 0.9 3.001u 1.2 5u 1.2 5.001u 0.9)
vtonep    tonep 0 sin(0 0.3 150k 5u)
vstepn    srcn tonen pwl(0 0.9 3u 0.9 3.001u 0.6 5u 0.6 5.001u 0.9)
vtonen    tonen 0 sin(0 -0.3 150k 5u)

.include benches/harness.inc

.save v(xdut.p1) v(xdut.p2) v(sample) v(xdut.v1p) v(xdut.v1n) v(voutp) v(voutn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 8u
wrdata settling.txt v(xdut.p1) v(xdut.p2) v(sample) v(xdut.v1p) v(xdut.v1n) v(voutp) v(voutn)
.endc
.end
