* ============================================================================
* int1.spice  first integrator, integrating on p2
* ============================================================================
* Drawn by layout/int1.py, so kit devices only: the integrator core and both
* branches written out flat, with no parameters and no estimated wire loads.
* CA of 45 cells. Cin samples the input and Cfb the filter output in p1.
* Cfb is crossed (the P half samples v2n) to close the loop negatively.
* Unit cell: cap_mim_m3_1 at w = l = 7.75 um, top plate first.

.subckt int1 vinp vinn v2p v2n outp outn vcm vtop
+ p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd vss

* ----------------------------------------------------------------------------
* Integrator core
* ----------------------------------------------------------------------------

* ringamps, one a half. Input NMOS 16/2 for trip-point matching, and
* second-stage NMOS 2.25/1.125 for flicker (noise estimate 198.1 uVrms at
* ff_hot, 204.6 uVrms with 1.5/0.75).
xampp     sump outp slew slewb vdd vss  ringamp wn1=16 ln1=2 wn2=2.25 ln2=1.125
xampn     sumn outn slew slewb vdd vss  ringamp wn1=16 ln1=2 wn2=2.25 ln2=1.125

* V1 is read only by C12 during p2, so the slewing pairs rest through p1,
* the non-overlap gaps and reset. slew = nor(p2b, rst).
xsnidle   slew   p2b   vss   vss  sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnrst    slew   rst   vss   vss  sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspidle   slewm  p2b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsprst    slew   rst   slewm vdd  sky130_fd_pr__pfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsninv    slewb  slew  vss   vss  sky130_fd_pr__nfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspinv    slewb  slew  vdd   vdd  sky130_fd_pr__pfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integrating capacitors, CA
xintp     sump outp  sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=45
xintn     sumn outn  sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=45

* output loads, see integrator.spice
xloadp    outp vss  sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=4
xloadn    outn vss  sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=4

* reset across CA
xrstp     sump outp  rst rstb vdd vss  tgate
xrstn     sumn outn  rst rstb vdd vss  tgate

* damping and CMFB, P half
xownp     topp ownp    sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=1
xcrossp   topp crossp  sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=1
xtopsump  topp sump    p2 p2b    vdd vss  tgate
xtopvtp   topp vtop    p1 p1b    vdd vss  tgate
xownoutp  ownp outp    p2d p2db  vdd vss  tgate
xownvcmp  ownp vcm     p1d p1db  vdd vss  tgate
xcrossop  crossp outn  p2d p2db  vdd vss  tgate
xcrossvp  crossp vcm   p1d p1db  vdd vss  tgate

* damping and CMFB, N half
xownn     topn ownn    sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=1
xcrossn   topn crossn  sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=1
xtopsumn  topn sumn    p2 p2b    vdd vss  tgate
xtopvtn   topn vtop    p1 p1b    vdd vss  tgate
xownoutn  ownn outn    p2d p2db  vdd vss  tgate
xownvcmn  ownn vcm     p1d p1db  vdd vss  tgate
xcrosson  crossn outp  p2d p2db  vdd vss  tgate
xcrossvn  crossn vcm   p1d p1db  vdd vss  tgate

* ----------------------------------------------------------------------------
* Input branch Cin
* ----------------------------------------------------------------------------

xcinp     cintopp cinbotp  sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=4
xcinn     cintopn cinbotn  sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=4
xcinsp    cinbotp vinp     p1d p1db  vdd vss  tgate
xcinsn    cinbotn vinn     p1d p1db  vdd vss  tgate
xcintp    cintopp vtop     p1 p1b    vdd vss  tgate
xcintn    cintopn vtop     p1 p1b    vdd vss  tgate
xcinip    cintopp sump     p2 p2b    vdd vss  tgate
xcinin    cintopn sumn     p2 p2b    vdd vss  tgate
xcinshort cinbotp cinbotn  p2d p2db  vdd vss  tgate

* ----------------------------------------------------------------------------
* Feedback branch Cfb, crossed
* ----------------------------------------------------------------------------

xcfbp     cfbtopp cfbbotp  sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=4
xcfbn     cfbtopn cfbbotn  sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=4
xcfbsp    cfbbotp v2n      p1d p1db  vdd vss  tgate
xcfbsn    cfbbotn v2p      p1d p1db  vdd vss  tgate
xcfbtp    cfbtopp vtop     p1 p1b    vdd vss  tgate
xcfbtn    cfbtopn vtop     p1 p1b    vdd vss  tgate
xcfbip    cfbtopp sump     p2 p2b    vdd vss  tgate
xcfbin    cfbtopn sumn     p2 p2b    vdd vss  tgate
xcfbshort cfbbotp cfbbotn  p2d p2db  vdd vss  tgate

.ends int1
