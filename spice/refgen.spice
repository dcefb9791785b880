* ============================================================================
* refgen.spice  common-mode and top-plate references
* ============================================================================

.subckt refgen vcm vtop1 vtop2 vdd vss

* ----------------------------------------------------------------------------
* vcm divider
* ----------------------------------------------------------------------------

* About 21 kOhm each, 43 uA at tt. The CMFB and damping plates switched onto
* vcm bring a DC current with the clock running, which the first cut's
* 90 um legs turned into +10 mV at ff_hot. A quarter of that length leaves
* +1.9 mV.
xrcmt  vdd   vcm   vss  sky130_fd_pr__res_high_po w=0.35 l=22.5
xrcmb  vcm   vss   vss  sky130_fd_pr__res_high_po w=0.35 l=22.5

* split to both rails so vcm follows vdd/2 at high frequency
xccmt  vdd   vcm   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xccmt2 vdd   vcm   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xccmb  vcm   vss   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xccmb2 vcm   vss   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* ----------------------------------------------------------------------------
* Top-plate replicas
* ----------------------------------------------------------------------------

* Each integrator's own ringamp in unity feedback, slewing pair on as while
* integrating. Its input then sits within (vdd/2 - vtop)/A of the level its
* summing node takes with the output at vcm, under 0.1 mV at every corner,
* where a replica of the input inverter alone missed by 3 mV to 60 mV. The
* parameters must stay those of int1.spice and integrator.spice.
xrep1  vtop1 vtop1 vdd vss vdd vss  ringamp wn1=16 ln1=2
xrep2  vtop2 vtop2 vdd vss vdd vss  ringamp wn1=16 ln1=2 wp1=16 lp1=1 wn5=2 lrsp=8 lrsn=20

* 4 pF each, the ringamp's output pole, with no ringing at any corner
xct1a  vtop1 vss   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xct1b  vtop1 vss   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xct1c  vtop1 vss   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xct1d  vtop1 vss   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xct2a  vtop2 vss   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xct2b  vtop2 vss   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xct2c  vtop2 vss   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xct2d  vtop2 vss   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

.ends refgen
