startup: supply ramp, enable and settling to a DC input
* ============================================================================
* startup.sp  start-up from a 10 us supply ramp
* ============================================================================
* The supply ramps from 0 to vdd in 10 us with the inputs at 0.9 V +-0.15 V
* (0.3 V differential). en rises 0.5 us after the ramp.

.param enable_at = 10.5u
.param hold_high_at = 1 hold_high_end = 1 hold_low_at = 1 hold_low_end = 1

vsupply   supply 0 pwl(0 0 10u {vdd})

vsourcep  srcp 0 pwl(0 0 10u 1.05)
vsourcen  srcn 0 pwl(0 0 10u 0.75)

.include benches/harness.inc

.save v(heldp) v(heldn) v(xadcp.track) v(ready) v(en) i(vsupply) v(xdut.rst) v(xdut.vcm)
.save v(xdut.vtop1) v(xdut.vtop2) v(xdut.p1) v(xdut.p2)
.save v(xdut.xint1.sump) v(xdut.xint1.sumn) v(xdut.xint2.sump) v(xdut.xint2.sumn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 26u
let supply_current = -i(vsupply)
wrdata startup.txt v(heldp) v(heldn) v(xadcp.track) v(ready) v(en) supply_current v(xdut.rst) v(xdut.vcm) v(xdut.vtop1) v(xdut.vtop2) v(xdut.p1) v(xdut.p2) v(xdut.xint1.sump) v(xdut.xint1.sumn) v(xdut.xint2.sump) v(xdut.xint2.sumn)
.endc
.end
