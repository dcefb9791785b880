* ============================================================================
* tgate.spice  LVT transmission gate for the filter switches
* ============================================================================

.subckt tgate a b on onb vdd vss

* nmos, L 0.5 for its lower threshold, width sets Ron up to 0.85 V
xmn a on  b vss sky130_fd_pr__nfet_01v8_lvt l=0.5  w=5  ad=1.45 as=1.45 pd=10.58 ps=10.58

* pmos, width sets Ron above 0.9 V, where the nmos is off at ss_cold
xmp a onb b vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58

.ends tgate
