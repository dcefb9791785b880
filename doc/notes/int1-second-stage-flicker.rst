int1's second-stage NMOS for flicker
====================================

From 1 mHz the noise estimate read 204.6 uVrms at ff_hot, over the
200 uVrms stretch goal, with int1's ringamps at 122.9 uVrms of it
(``signoff sim signoff/filter.toml noise --corner ff_hot --out
build/noise_ff_hot`` at eeced69). A .noise of int1's ringamp in the
estimate's int1 network at ff_hot, integrated from 1 mHz to 1 MHz on the
summing node with each device's total printed, gave 28.6 uV (a scratch copy
of the estimate's int1 deck, not kept in the repository), of which the second-stage NMOS xmn2
(nfet_01v8_lvt 1.5/0.75) took 21.6 uV and the input NMOS 16.3 uV, nearly
all of it flicker. xmn2 alone carried over half of the power, because its gate
sits behind the first stage's gain of about 9 only.

The ringamp now takes the second-stage NMOS's size as parameters (wn2 and
ln2, default 1.5/0.75), so int2 is unchanged, and int1's replica in the
reference generator takes int1's size. Two sizes at the same W/L were tried
for int1. At 2.25 times the area (2.25/1.125) the estimate read 198.1 uVrms
at ff_hot, and at four times (3/1.5) 195.7 uVrms, where xmn2 gives 12.4 uV
of the 22.4 uV on the summing node.

Four times the area was kept first, with int1's hold and reset networks
ringing at under 0.02 mV at every corner and int1 alone settling in 34.9 ns
at ss_hot (``signoff sim signoff/int1.toml int1_settling --corner ss_hot``
at a513fb2). The CI run of ffe337f then showed its cost at ss_cold: int1
alone settled in 39.5 ns against the 40 ns row (31.4 ns before), and int1
in the filter in 36.7 ns (29.4 ns before), because the larger gate loads x1
at the corner where the first stage is slowest. At 2.25 times the area,
int1 alone settles in 31.1 ns at ss_cold and 36.0 ns at ss_hot, and int1 in
the filter in 28.8 ns at ss_cold (``signoff sim signoff/int1.toml
int1_settling`` and ``signoff sim signoff/filter.toml settling`` at each
corner, on the circuit of the commit that took this size), so int1 now
takes 2.25/1.125, and the stretch goal holds with 1.9 uVrms to spare. The
larger device also lowers xmn2's part of the trip-point sigma. At four
times the area it fell from 380 uV to 193 uV at tt.

The block bench's figures for int1 with the four-times device are given
in the table below, before and after, with ``signoff sim signoff/filter.toml ringamp --corner CORNER
--out build/ringamp_CORNER`` on eaf91c0 and a513fb2. The gain is the
settled gain at vcm.

=======  ===============  ==================  ==================  =============
Corner   Settling, ns     Hold ringing, mV    Reset ringing, mV   Gain, dB
=======  ===============  ==================  ==================  =============
tt       19.5 / 21.5      0.00002 / 0.00003   0.00002 / 0.00003   66.1 / 66.4
ss_cold  31.4 / 35.6      0.00006 / 0.0028    0.0004 / 0.0168     69.7 / 70.7
ss_hot   27.7 / 34.2      0.0118 / 0.0118     0.0001 / 0.0001     62.5 / 62.8
ff_hot   13.1 / 13.0      0.0148 / 0.0148     0.0008 / 0.0008     57.8 / 57.8
=======  ===============  ==================  ==================  =============

The noise estimate with the four-times device is given in the table
below, in uVrms, from 1 mHz and then from 1 Hz, with ``signoff sim signoff/filter.toml noise --corner
CORNER --out build/noise_CORNER``. The figures before are those of
eeced69 (design note "Noise estimate from 1 mHz") and the figures after
come from a513fb2. ss_cold runs at 125 C like every other corner and was
not run.

==================================  =============  =============  =============
Term, uVrms                         tt             ss_hot         ff_hot
==================================  =============  =============  =============
int1's ringamps, before             103.8 / 85.7   88.2 / 74.8    122.9 / 99.4
int1's ringamps, after              91.6 / 82.9    79.2 / 72.4    107.5 / 96.8
0 to 5 MHz, before                  185.6 / 176.1  183.9 / 177.9  204.6 / 191.4
0 to 5 MHz, after                   179.0 / 174.8  179.8 / 176.9  195.7 / 190.0
up to 20 kHz, after                 63.4 / 50.1    56.6 / 46.6    71.4 / 53.9
==================================  =============  =============  =============

The whole-filter stability bench on the redrawn int1 reads 0.011 mV of
ripple for int1 at ss_cold and 0.165 mV at ff_hot, against the 1 mV row
(``signoff sim signoff/filter.toml stability --corner CORNER --out
build/stability_CORNER`` at a513fb2).

int1's trip point in unity feedback moved 3.1 mV to 3.6 mV higher with the
four-times device (trip_v of the block bench), so int1's replica in the
reference generator takes the same second stage. With it, vtop1 tracks
int1's summing-node level within 0.6 mV on the reference generator's bench
at every corner.
