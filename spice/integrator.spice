* ============================================================================
* integrator.spice  pseudo-differential ringamp integrator and input branch
* ============================================================================
* Unit cell of every capacitor: cap_mim_m3_1 at w = l = 7.75 um, 0.125 pF.
* Top plates (c0) face the summing nodes, bottom plates (c1) the drivers.

* ----------------------------------------------------------------------------
* Integrator core
* ----------------------------------------------------------------------------
* ps: hold phase, pi: integrating phase, d: delayed copies for bottom plates.
* idle: high where the outputs are not read, so the slewing pairs may be off.
* own_cells cells per half return the own output (Cd plus half the CMFB) and cross_cells
* cells the other output, so the differential damping is own_cells - cross_cells cells
* and the common mode sees own_cells + cross_cells.

.subckt integrator sump sumn outp outn vcm vtop
+ ps psb psd psdb pi pib pid pidb rst rstb idle vdd vss
+ int_cells=45 own_cells=1 cross_cells=1

* int2's ringamps, one a half, with a small input PMOS and their own string
* and slewing NMOS (see ringamp.spice). refgen's replica xrep2 takes the same.
* Settled, the slewing PMOS is their main pull-up and the slewing NMOS is
* off. The second-stage NMOS is in triode at tt, and both second-stage
* devices at ff_hot, so the settled gain over 0.35 V each side of vcm is
* 53.8 dB to 55.8 dB at tt and 41.9 dB to 43.8 dB at ff_hot.
xampp     sump outp slew slewb vdd vss  ringamp wn1=16 ln1=2 wp1=16 lp1=1 wn5=2 lrsp=8 lrsn=20
xampn     sumn outn slew slewb vdd vss  ringamp wn1=16 ln1=2 wp1=16 lp1=1 wn5=2 lrsp=8 lrsn=20

* Slewing pairs off in reset and while idle, where the light unity-feedback
* and holding loops would ring with them. slew = nor(idle, rst).
xsnidle   slew   idle  vss   vss  sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnrst    slew   rst   vss   vss  sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspidle   slewm  idle  vdd   vdd  sky130_fd_pr__pfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsprst    slew   rst   slewm vdd  sky130_fd_pr__pfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsninv    slewb  slew  vss   vss  sky130_fd_pr__nfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspinv    slewb  slew  vdd   vdd  sky130_fd_pr__pfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integrating capacitors
xintp     sump outp  sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=int_cells
xintn     sumn outn  sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=int_cells

* Holding, and in reset, the outputs drive only wiring, and the holding pair
* alone then sits in a limit cycle of 13 mV to 34 mV at tt. 0.5 pF on each
* output stops it at every corner. The slewing pair carries this load when
* integrating.
xloadp    outp vss  sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=4
xloadn    outn vss  sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=4

* reset across the integrating capacitors
xrstp     sump outp  rst rstb vdd vss  tgate
xrstn     sumn outn  rst rstb vdd vss  tgate

* damping and CMFB, P half
xownp     topp ownp  sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=own_cells
xcrossp   topp crossp  sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=cross_cells
xtopsump  topp sump    pi pib   vdd vss  tgate
xtopvtp   topp vtop    ps psb   vdd vss  tgate
xownoutp  ownp outp    pid pidb vdd vss  tgate
xownvcmp  ownp vcm     psd psdb vdd vss  tgate
xcrossop  crossp outn  pid pidb vdd vss  tgate
xcrossvp  crossp vcm   psd psdb vdd vss  tgate

* damping and CMFB, N half
xownn     topn ownn  sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=own_cells
xcrossn   topn crossn  sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=cross_cells
xtopsumn  topn sumn    pi pib   vdd vss  tgate
xtopvtn   topn vtop    ps psb   vdd vss  tgate
xownoutn  ownn outn    pid pidb vdd vss  tgate
xownvcmn  ownn vcm     psd psdb vdd vss  tgate
xcrosson  crossn outp  pid pidb vdd vss  tgate
xcrossvn  crossn vcm   psd psdb vdd vss  tgate

* Estimated wire loads of int2, scaled from int1's extraction by the cells
* on each net (21 integrating cells and 4 load cells against 45 and 4): the
* shielded array puts about 10 fF a cell on the output and 7 fF a cell on
* the summing node, and leaves a few fF between the halves.
cwsump    sump vss  140f
cwsumn    sumn vss  140f
cwoutp    outp vss  240f
cwoutn    outn vss  240f
cwsums    sump sumn  3f
cwouts    outp outn  3f
cwtopp    topp vss  5f
cwtopn    topn vss  5f
cwownp    ownp vss  {3e-15 + 2.5e-15*own_cells}
cwownn    ownn vss  {3e-15 + 2.5e-15*own_cells}
cwcrossp  crossp vss  {3e-15 + 2.5e-15*cross_cells}
cwcrossn  crossn vss  {3e-15 + 2.5e-15*cross_cells}

* Ringamp inner nodes, as extracted in int1. The second-stage nodes are
* high-impedance, so their wiring sets the integrating loop's damping.
cwx1p     xampp.x1  vss  18f
cwxnp     xampp.xn  vss  9.4f
cwxpp     xampp.xp  vss  8.9f
cwxnsp    xampp.xns vss  11.9f
cwxpsp    xampp.xps vss  11.8f
cwsnp     xampp.sn  vss  5.4f
cwspp     xampp.sp  vss  6.5f
cwx1n     xampn.x1  vss  18f
cwxnn     xampn.xn  vss  9.4f
cwxpn     xampn.xp  vss  8.9f
cwxnsn    xampn.xns vss  11.9f
cwxpsn    xampn.xps vss  11.8f
cwsnn     xampn.sn  vss  5.4f
cwspn     xampn.sp  vss  6.5f
.ends integrator

* ----------------------------------------------------------------------------
* Sampled input branch
* ----------------------------------------------------------------------------
* Samples inp and inn on the bottom plates against vtop, then shorts the two
* bottom plates so that only differential charge reaches the summing nodes.

.subckt branch inp inn sump sumn vtop
+ ps psb psd psdb pi pib pid pidb vdd vss
+ cells=4

xcapp     topp botp  sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=cells
xcapn     topn botn  sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=cells

* sampling
xsinp     botp inp   psd psdb vdd vss  tgate
xsinn     botn inn   psd psdb vdd vss  tgate
xsvtp     topp vtop  ps psb   vdd vss  tgate
xsvtn     topn vtop  ps psb   vdd vss  tgate

* integrating
xisump    topp sump  pi pib   vdd vss  tgate
xisumn    topn sumn  pi pib   vdd vss  tgate
xishort   botp botn  pid pidb vdd vss  tgate

* estimated wire loads, bottom plate to substrate included
cwtopp    topp vss  5f
cwtopn    topn vss  5f
cwbotp    botp vss  {5e-15 + 2.5e-15*cells}
cwbotn    botn vss  {5e-15 + 2.5e-15*cells}
.ends branch
