int1 settling: extracted int1 after one large integrating edge
* ============================================================================
* int1_settling.sp  extracted int1 settling after a large step
* ============================================================================
* The clock runs, reset is released, and then the input and the feedback
* input step together by 0.6 V differential each, so the next integrating
* phase (p2) takes the largest step int1 sees in the filter. The clock is
* then held low, so p2 goes on and the outputs reach their settled values.
* The table is read by benches/int1_post.py.

.param step_at = 2010n
.param hold_at = 2125n

* ----------------------------------------------------------------------------
* Supply, clock, reset
* ----------------------------------------------------------------------------

vsupply   supply 0 pwl(0 0 50n {vdd})
rsupply   supply vdd 1

vclock    clock_pulse 0 pulse(0 {vdd} 49.75n 0.5n 0.5n 49.5n 100n)
bclock    clock_source 0 v = time >= hold_at ? 0 : v(clock_pulse)
rclock    clock_source clk 50

* run rises and reset falls just after clock falling edges, as the sequencer's do
vrun      run_source 0 pwl(0 0 301n 0 301.5n {vdd})
rrun      run_source run 50
vrst      rst_source 0 pwl(0 {vdd} 1501n {vdd} 1501.5n 0)
rrst      rst_source rst 50
vrstb     rstb_source 0 pwl(0 0 1501n 0 1501.5n {vdd})
rrstb     rstb_source rstb 50

xclk      clk run p1 p1b p1d p1db p2 p2b p2d p2db sample vdd 0  clkgen
xref      vcm vtop1 vtop2 vdd 0  refgen

* ----------------------------------------------------------------------------
* Inputs: the filter input and int2's outputs, through 2 kOhm
* ----------------------------------------------------------------------------

* Cfb is crossed, so v2n above v2p adds to vinp above vinn
vinp      srcp 0 pwl(0 0.9 {step_at} 0.9 {step_at + 1n} 1.2)
vinn      srcn 0 pwl(0 0.9 {step_at} 0.9 {step_at + 1n} 0.6)
v2p       src2p 0 pwl(0 0.9 {step_at} 0.9 {step_at + 1n} 0.6)
v2n       src2n 0 pwl(0 0.9 {step_at} 0.9 {step_at + 1n} 1.2)
rinp      srcp vinp 2k
rinn      srcn vinn 2k
r2p       src2p v2p 2k
r2n       src2n v2n 2k

* ----------------------------------------------------------------------------
* int1 and its next stage
* ----------------------------------------------------------------------------

xdut      vinp vinn v2p v2n v1p v1n vcm vtop1
+         p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd 0  int1

* int2 whole, so its C12 branch and switches load v1 as in the filter
xnext     v1p v1n v2outp v2outn vcm vtop2
+         p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd 0  int2

.include spice/ringamp.spice
.include spice/tgate.spice
.include spice/clkgen.spice
.include spice/refgen.spice
.include spice/integrator.spice
.include spice/int2.spice

* top-level wiring of the filter, as estimated in filter.spice
cwp1      p1 0  100f
cwp1b     p1b 0  100f
cwp1d     p1d 0  100f
cwp1db    p1db 0  100f
cwp2      p2 0  100f
cwp2b     p2b 0  100f
cwp2d     p2d 0  100f
cwp2db    p2db 0  100f
cwv1p     v1p 0  30f
cwv1n     v1n 0  30f
cwvcm     vcm 0  50f
cwvtop1   vtop1 0  50f
cwvtop2   vtop2 0  50f

.save v(clk) v(p2) v(v1p) v(v1n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 2.7u 1.6u
wrdata int1_settling.txt v(clk) v(p2) v(v1p) v(v1n)
.endc
.end
