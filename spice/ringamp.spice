* ============================================================================
* ringamp.spice  self-biased ring amplifier
* ============================================================================

.subckt ringamp in out vdd vss

* ----------------------------------------------------------------------------
* Input inverter
* ----------------------------------------------------------------------------

* 8 um2 standard NMOS, trip-point matching
xmn1 x1 in vss vss sky130_fd_pr__nfet_01v8     w=8    l=1   ad=2.32   as=2.32   pd=16.58 ps=16.58

* 64 um2 because the LVT slope is 10.9 mV um, LVT keeps ss_cold in strong inversion
xmp1 x1 in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32   l=2   ad=9.28   as=9.28   pd=64.58 ps=64.58

* ----------------------------------------------------------------------------
* x1 clamp
* ----------------------------------------------------------------------------

* The diode pair holds the first-stage gain between 10 and 13, so its pole
* stays above 200 MHz, and it clips the x1 swing while slewing. Without it
* the ringamp rings rail to rail in hold and reset. It also moves the rest
* input from the shorted inverter's trip point by 1 mV to 4 mV.
xmn4 x1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=1   ad=0.145  as=0.145  pd=1.58  ps=1.58
xmp4 x1 x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=1   ad=0.29   as=0.29   pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------

* 0.5 um2 and 1 um2, offset divided by the first-stage gain
xmn2 xn x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5 ad=0.29   as=0.29   pd=2.58  ps=2.58
xmp2 xp x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5 ad=0.58   as=0.58   pd=4.58  ps=4.58

* R_B about 12 kOhm, sets the output pair's rest current over corners
xrb  xp xn vss     sky130_fd_pr__res_high_po   w=0.35 l=12

* About 56 kOhm each, they hold the second-stage gain between 3 and 6.
* Without them it reaches about 40 at ss_cold and the hold loop rings.
xrln xn vss vss    sky130_fd_pr__res_high_po   w=0.35 l=60
xrlp xp vdd vss    sky130_fd_pr__res_high_po   w=0.35 l=60

* ----------------------------------------------------------------------------
* Output pair
* ----------------------------------------------------------------------------

* weak on purpose, so the light hold and reset loops stay stable
xmn3 out xn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp3 out xp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2  l=1   ad=0.348  as=0.348  pd=2.98  ps=2.98

.ends ringamp
