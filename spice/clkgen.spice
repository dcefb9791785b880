* ============================================================================
* clkgen.spice  non-overlapping two-phase clock generator
* ============================================================================

.subckt clkgen clk run p1 p1b p1d p1db p2 p2b p2d p2db sample vdd vss

* ----------------------------------------------------------------------------
* Input gating
* ----------------------------------------------------------------------------

* clock inverter, short path to sample
xclkn  clkb   clk    vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xclkp  clkb   clk    vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58

* gated clock, minimum load on clk and run
xgan   gateb  clk    gan  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xgbn   gan    run    vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xgap   gateb  clk    vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xgbp   gateb  run    vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1   ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Phase delay behind sample
* ----------------------------------------------------------------------------

* Every phase is held back by a poly and MIM RC, so that sample, which falls
* straight off clk, still leads p2 by 2 ns at ff_hot. The delays here are RC
* because it spreads far less over the corners than gate delay does.
xdln   gate   gateb  vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xdlp   gate   gateb  vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
xdlr   gate   gater  vss  sky130_fd_pr__res_high_po w=0.35 l=49.2
xdlc   gater  vss    sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1

* small receivers limit crowbar current on the slow ramp
xrxan  gatebd gater  vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58
xrxap  gatebd gater  vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xrxbn  gated  gatebd vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58
xrxbp  gated  gatebd vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1   ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Non-overlap latch
* ----------------------------------------------------------------------------

* n1 = nor(gatebd, fb2), series pmos doubled
xn1pa  n1s    gatebd vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
xn1pb  n1     fb2    n1s  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
xn1na  n1     gatebd vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58
xn1nb  n1     fb2    vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58

* n2 = nor(gated, fb1)
xn2pa  n2s    gated  vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
xn2pb  n2     fb1    n2s  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
xn2na  n2     gated  vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58
xn2nb  n2     fb1    vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58

* ----------------------------------------------------------------------------
* Phase 1
* ----------------------------------------------------------------------------

* fan-out stage, drives two pre-drivers and the lag RC
xe1n   m1b    n1     vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
xe1p   m1b    n1     vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=4   ad=1.16  as=1.16  pd=8.58  ps=8.58

* An always-on pass gate stands in for one inverter delay, so p1 and p1b
* switch together.
xt1n   m1b    vdd    t1   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
xt1p   m1b    vss    t1   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=4   ad=1.16  as=1.16  pd=8.58  ps=8.58
xc1n   u1     m1b    vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
xc1p   u1     m1b    vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=4   ad=1.16  as=1.16  pd=8.58  ps=8.58

* line drivers, 0.4 pF edges near 0.4 ns at ss_cold
xo1n   p1     t1     vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=8   ad=2.32  as=2.32  pd=16.58 ps=16.58
xo1p   p1     t1     vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=20  ad=5.8   as=5.8   pd=40.58 ps=40.58
xo1bn  p1b    u1     vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=8   ad=2.32  as=2.32  pd=16.58 ps=16.58
xo1bp  p1b    u1     vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=20  ad=5.8   as=5.8   pd=40.58 ps=40.58

* lag RC, 1.2 ns at ss_cold, receiver ratio 3 centres its trip
xl1r   m1b    l1r    vss  sky130_fd_pr__res_high_po w=0.35 l=25.1
xl1c   l1r    vss    sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xl1an  l1a    l1r    vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58
xl1ap  l1a    l1r    vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58  ps=3.58
xl1bn  m1bd   l1a    vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
xl1bp  m1bd   l1a    vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=4   ad=1.16  as=1.16  pd=8.58  ps=8.58

* delayed pre-drivers, as above
xt1dn  m1bd   vdd    t1d  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
xt1dp  m1bd   vss    t1d  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=4   ad=1.16  as=1.16  pd=8.58  ps=8.58
xc1dn  u1d    m1bd   vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
xc1dp  u1d    m1bd   vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=4   ad=1.16  as=1.16  pd=8.58  ps=8.58

* delayed line drivers, as above
xo1dn  p1d    t1d    vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=8   ad=2.32  as=2.32  pd=16.58 ps=16.58
xo1dp  p1d    t1d    vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=20  ad=5.8   as=5.8   pd=40.58 ps=40.58
xo1dbn p1db   u1d    vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=8   ad=2.32  as=2.32  pd=16.58 ps=16.58
xo1dbp p1db   u1d    vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=20  ad=5.8   as=5.8   pd=40.58 ps=40.58

* The latch is released from p1d itself, through a second RC, so p2 cannot
* rise before the bottom-plate switches of p1 have opened.
xf1an  f1a    p1d    vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58
xf1ap  f1a    p1d    vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xf1r   f1a    f1r    vss  sky130_fd_pr__res_high_po w=0.35 l=25.1
xf1c   f1r    vss    sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xf1bn  fb1    f1r    vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58
xf1bp  fb1    f1r    vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58  ps=3.58

* ----------------------------------------------------------------------------
* Phase 2
* ----------------------------------------------------------------------------

* fan-out stage
xe2n   m2b    n2     vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
xe2p   m2b    n2     vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=4   ad=1.16  as=1.16  pd=8.58  ps=8.58

* pre-drivers, pass gate on the true side
xt2n   m2b    vdd    t2   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
xt2p   m2b    vss    t2   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=4   ad=1.16  as=1.16  pd=8.58  ps=8.58
xc2n   u2     m2b    vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
xc2p   u2     m2b    vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=4   ad=1.16  as=1.16  pd=8.58  ps=8.58

* line drivers, as phase 1
xo2n   p2     t2     vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=8   ad=2.32  as=2.32  pd=16.58 ps=16.58
xo2p   p2     t2     vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=20  ad=5.8   as=5.8   pd=40.58 ps=40.58
xo2bn  p2b    u2     vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=8   ad=2.32  as=2.32  pd=16.58 ps=16.58
xo2bp  p2b    u2     vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=20  ad=5.8   as=5.8   pd=40.58 ps=40.58

* lag RC, as phase 1
xl2r   m2b    l2r    vss  sky130_fd_pr__res_high_po w=0.35 l=25.1
xl2c   l2r    vss    sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xl2an  l2a    l2r    vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58
xl2ap  l2a    l2r    vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58  ps=3.58
xl2bn  m2bd   l2a    vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
xl2bp  m2bd   l2a    vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=4   ad=1.16  as=1.16  pd=8.58  ps=8.58

* delayed pre-drivers
xt2dn  m2bd   vdd    t2d  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
xt2dp  m2bd   vss    t2d  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=4   ad=1.16  as=1.16  pd=8.58  ps=8.58
xc2dn  u2d    m2bd   vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
xc2dp  u2d    m2bd   vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=4   ad=1.16  as=1.16  pd=8.58  ps=8.58

* delayed line drivers
xo2dn  p2d    t2d    vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=8   ad=2.32  as=2.32  pd=16.58 ps=16.58
xo2dp  p2d    t2d    vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=20  ad=5.8   as=5.8   pd=40.58 ps=40.58
xo2dbn p2db   u2d    vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=8   ad=2.32  as=2.32  pd=16.58 ps=16.58
xo2dbp p2db   u2d    vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=20  ad=5.8   as=5.8   pd=40.58 ps=40.58

* latch release from p2d
xf2an  f2a    p2d    vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58
xf2ap  f2a    p2d    vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xf2r   f2a    f2r    vss  sky130_fd_pr__res_high_po w=0.35 l=25.1
xf2c   f2r    vss    sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xf2bn  fb2    f2r    vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58
xf2bp  fb2    f2r    vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58  ps=3.58

* ----------------------------------------------------------------------------
* Sample
* ----------------------------------------------------------------------------

* sn = nand(p2, run, clkb), series nmos widened
xsan   sn     p2     san  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58  ps=3.58
xsbn   san    run    sbn  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58  ps=3.58
xscn   sbn    clkb   vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58  ps=3.58
xsap   sn     p2     vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xsbp   sn     run    vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xscp   sn     clkb   vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1   ad=0.29  as=0.29  pd=2.58  ps=2.58

* output driver, 0.2 pF sampler gate and pin
xson   sample sn     vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
xsop   sample sn     vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=4   ad=1.16  as=1.16  pd=8.58  ps=8.58

.ends clkgen
