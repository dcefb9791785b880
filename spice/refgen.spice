* ============================================================================
* refgen.spice  common-mode and top-plate references
* ============================================================================

.subckt refgen vcm vtop vdd vss

* ----------------------------------------------------------------------------
* vcm divider
* ----------------------------------------------------------------------------

* 90k each, 10 uA at tt
xrcmt  vdd   vcm   vss  sky130_fd_pr__res_high_po w=0.35 l=90
xrcmb  vcm   vss   vss  sky130_fd_pr__res_high_po w=0.35 l=90

* split to both rails so vcm follows vdd/2 at high frequency
xccmt  vdd   vcm   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xccmt2 vdd   vcm   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xccmb  vcm   vss   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xccmb2 vcm   vss   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* ----------------------------------------------------------------------------
* vtop replica
* ----------------------------------------------------------------------------

* exact copy of int1's ringamp input stage and clamp, input tied to output
xmn    vtop  vtop  vss  vss  sky130_fd_pr__nfet_01v8     w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp    vtop  vtop  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmnc   vtop  vtop  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpc   vtop  vtop  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=3  l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* decoupling, 4 pF
xctp1  vtop  vss   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xctp2  vtop  vss   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xctp3  vtop  vss   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xctp4  vtop  vss   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

.ends refgen
