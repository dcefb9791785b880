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
ln2, default 1.5/0.75), so int2 and the reference generator's replicas are
unchanged. int1's xmn2 was first tried at 2.25 times the area at the same
W/L (2.25/1.125). The estimate read 198.1 uVrms at ff_hot, under the goal
but with 1.9 uVrms to spare, so it was not kept. Four times the area
(3/1.5) reads 195.7 uVrms. xmn2 then gives 12.4 uV of the 22.4 uV on the
summing node, less than half the power and second to the input NMOS. Both
runs used the command above on the schematic change, and the four-times
figure was repeated at a513fb2 on the redrawn int1.

Four times the area of both second-stage devices had once made the hold
loop ring through the larger x1 capacitance. With the NMOS alone at four
times and the present x1 clamp, int1's hold and reset networks ring at
under 0.02 mV peak to peak at every corner. The block bench's int1
settling is up to 6.5 ns slower (ss_hot), but int1's own settling row on
its extraction reads 34.9 ns at ss_hot against 35.2 ns before (``signoff
sim signoff/int1.toml int1_settling --corner ss_hot --out
build/int1_settling_ss_hot`` at a513fb2). The larger device also lowers
xmn2's part of the trip-point sigma at tt from 380 uV to 193 uV, and the
budget from 848 uV to 777 uV.

The block bench's figures for int1 are given in the table below, before
and after, with ``signoff sim signoff/filter.toml ringamp --corner CORNER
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

The noise estimate is given in the table below, in uVrms, from 1 mHz and
then from 1 Hz, with ``signoff sim signoff/filter.toml noise --corner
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

The reference generator's replica of int1's ringamp still has the default
second stage, so it no longer carries int1's ringamp exactly. int1's trip
point in unity feedback is 3.3 mV higher at tt and 3.1 mV to 3.6 mV higher
at the other corners than with the default second stage (trip_v of the
block bench), so int1's summing nodes can be expected to settle about
that far from vtop1 until the replica takes the same size.
