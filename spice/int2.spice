* ============================================================================
* int2.spice  second integrator, integrating on p1
* ============================================================================
* CB of 21 cells with Cd of 4 cells across it in p1 (own_cells = 4 + 1 CMFB).
* C12 samples int1's output in p2, at the end of int1's integration.

.subckt int2 v1p v1n outp outn vcm vtop
+ p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd vss

* The slewing pairs stay on in p2 to recover from the ADC sampler's kick.
xcore     sump sumn outp outn vcm vtop
+         p2 p2b p2d p2db p1 p1b p1d p1db rst rstb vss vdd vss
+         integrator int_cells=21 own_cells=5 cross_cells=1

xc12      v1p v1n sump sumn vtop
+         p2 p2b p2d p2db p1 p1b p1d p1db vdd vss  branch cells=4
.ends int2
