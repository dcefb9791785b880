response: 200 kHz and 2 MHz tones through the filter
* ============================================================================
* response.sp  gain at 200 kHz and attenuation at 2 MHz
* ============================================================================
* Both tones at 0.6 Vpp differential, one run. The DFT window is 10 us to
* 30 us, four periods of 200 kHz and forty of 2 MHz.
*
* The time step is capped at 5 ns rather than 1 ns, which saves about a
* quarter of the run. At ss_cold it moved the gain at 200 kHz by 0.009 dB
* (-2.9642 dB to -2.9556 dB) and the attenuation at 2 MHz by 0.009 dB.

.param enable_at = 0.2u
.param hold_high_at = 1 hold_high_end = 1 hold_low_at = 1 hold_low_end = 1

vsupply   supply 0 pwl(0 0 50n {vdd})

vlowp     srcp highp sin(0.9 0.15 200k)
vhighp    highp 0 sin(0 0.15 2meg)
vlown     srcn highn sin(0.9 -0.15 200k)
vhighn    highn 0 sin(0 -0.15 2meg)

.include benches/harness.inc

.save v(srcp) v(srcn) v(heldp) v(heldn) v(xadcp.track) v(voutp) v(voutn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 30u 0 5n
wrdata response.txt v(srcp) v(srcn) v(heldp) v(heldn) v(xadcp.track)
.endc
.end
