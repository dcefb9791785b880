* ============================================================================
* harness_duty.inc  shared harness with the clock's duty cycle as a parameter
* ============================================================================
* As harness.inc, except that the clock is high for the fraction duty of
* each period, a parameter that the corner sets. Its falling edges stay at
* whole periods, so only the rising edge and int2's integrating phase p1
* move, and the settling bench's stopped-clock instants stay mid-phase from
* 45 % to 55 %.
* A deck sets the supply source (node supply), the input sources (nodes
* srcp, srcn), the parameters enable_at, hold_high_at, hold_high_end,
* hold_low_at and hold_low_end (clock stopped high, then low; mid-phase
* instants so the clock stays continuous; times past the run for none), and
* its own analysis. Time zero is a clock falling edge: p2 half-periods begin at
* k*100 ns + 50 ns after a falling edge of clk.

* XSPICE devices make ngspice cut trtol from 7 to 1, which triples the time
* steps of a whole-filter run. The sequencer's events are breakpoints and
* need no tighter truncation error, so trtol is set back to its default.
.options klu xtrtol=7

.include spice/sequencer.spice
.include spice/integrator.spice
.include spice/int1.spice
.include spice/int2.spice
.include spice/filter.spice

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

rsupply   supply vdd 1

vclock    clock_pulse 0 pulse(0 {vdd} {99.75n - duty*100n} 0.5n 0.5n {duty*100n - 0.5n} 100n)
bclock    clock_source 0 v = (time >= hold_high_at && time < hold_high_end) ? {vdd} :
+                            ((time >= hold_low_at && time < hold_low_end) ? 0 : v(clock_pulse))
rclock    clock_source clk 50

venable   enable_source 0 pwl(0 0 {enable_at} 0 {enable_at + 0.5n} {vdd})
renable   enable_source en 50

rinp      srcp vinp 2k
rinn      srcn vinn 2k

* ----------------------------------------------------------------------------
* Filter and its ADC
* ----------------------------------------------------------------------------

xdut      vinp vinn voutp voutn clk en ready sample vdd 0  filter

xadcp     voutp heldp sample clk adc_vdd 0  adc_sampler
xadcn     voutn heldn sample clk adc_vdd 0  adc_sampler

* the ADC has its own supply, so it stays out of the filter's current
vadcsupply adc_vdd 0 {vdd}

* ADC input stage: 2 pF tracking the output while sample is high, holding
* from its fall, and discharged to vdd/2 from about 7 ns after clk rises
* until sample rises again. Its switch opens within 1 ns of sample falling;
* that delay is the one the filter must allow the ADC. A stopped clock
* stops the discharge too.
.subckt adc_sampler out held sample clk vdd vss

xinv1     sampleb sample vdd vss  bench_inverter
xinv2     track sampleb vdd vss  bench_inverter
xtrack    out held track sampleb vdd vss  tgate
xhold     held vss  sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=16
cwheld    held vss  30f

rlate     clk clk_slow 10k
clate     clk_slow vss 1p
xinv3     clk_lateb clk_slow vdd vss  bench_inverter
xinv4     clk_late clk_lateb vdd vss  bench_inverter
vreference reference vss {vdd/2}
xdump     held idle clk_late clk_lateb vdd vss  tgate
xidle     idle reference sampleb track vdd vss  tgate
.ends adc_sampler

.subckt bench_inverter out in vdd vss
xn        out in vss vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp        out in vdd vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_inverter
