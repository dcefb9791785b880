* ============================================================================
* int1.spice  first integrator, integrating on p2
* ============================================================================
* CA of 45 cells. Cin samples the input and Cfb the filter output in p1.
* Cfb is crossed (the P half samples v2n) to close the loop negatively.

.subckt int1 vinp vinn v2p v2n outp outn vcm vtop
+ p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd vss

* V1 is read only by C12 during p2, so the slewing pairs rest through p1.
xcore     sump sumn outp outn vcm vtop
+         p1 p1b p1d p1db p2 p2b p2d p2db rst rstb p2b vdd vss
+         integrator int_cells=45 own_cells=1 cross_cells=1

xcin      vinp vinn sump sumn vtop
+         p1 p1b p1d p1db p2 p2b p2d p2db vdd vss  branch cells=4

xcfb      v2n v2p sump sumn vtop
+         p1 p1b p1d p1db p2 p2b p2d p2db vdd vss  branch cells=4

.ends int1
