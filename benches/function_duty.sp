function: full-scale 20 kHz tone through the filter, clock duty cycle from the corner
* ============================================================================
* function_duty.sp  passband gain, phase, THD and supply current
* ============================================================================
* 1.2 Vpp differential at 20 kHz. The DFT window is 10 us to 60 us, one
* period of the tone after start-up.

.param enable_at = 0.2u
.param hold_high_at = 1 hold_high_end = 1 hold_low_at = 1 hold_low_end = 1

vsupply   supply 0 pwl(0 0 50n {vdd})

vsourcep  srcp 0 sin(0.9 0.3 20k)
vsourcen  srcn 0 sin(0.9 -0.3 20k)

.include benches/harness_duty.inc

.save v(srcp) v(srcn) v(heldp) v(heldn) v(xadcp.track) i(vsupply) v(clk)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 60u
let supply_current = -i(vsupply)
wrdata function.txt v(srcp) v(srcn) v(heldp) v(heldn) v(xadcp.track) supply_current v(clk)
.endc
.end
