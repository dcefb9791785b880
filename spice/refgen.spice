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

* One copy of each integrator's ringamp at reduced current, in unity
* feedback with its slewing pair on as while integrating. wn2, ln2, wn5,
* lrsp and lrsn are those of int1.spice and integrator.spice. The input pair keeps its
* integrator's W/L divided by ratio, the current ratio of the input stage
* and clamp, and the stages after x1 run at a quarter of the ringamp's
* current. int1's replica takes ratio = 5 and int2's ratio = 3 (see the
* input inverter below), so the generator draws 112 uA at tt against its
* budget of 120 uA.
xrep1  vtop1 vtop1 vdd vss vdd vss  replica ratio=5 wn1=4.2 ln1=2.625 wp1=7 lp1=2.1875
+                                   wn2=2.25 ln2=1.125 wn5=1 lrsp=24 lrsn=10
xrep2  vtop2 vtop2 vdd vss vdd vss  replica ratio=3 wn1=6.8 ln1=2.55 wp1=5.3333 lp1=1
+                                   wn5=2 lrsp=8 lrsn=20

* 4 pF each, the dominant pole of each replica's loop
xct1a  vtop1 vss   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xct1b  vtop1 vss   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xct1c  vtop1 vss   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xct1d  vtop1 vss   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xct2a  vtop2 vss   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xct2b  vtop2 vss   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xct2c  vtop2 vss   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xct2d  vtop2 vss   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

.ends refgen

* ============================================================================
* Replica of the ringamp at reduced current
* ============================================================================
* The devices and nets of ringamp.spice, each device cut in current at the
* ringamp's node voltages. The kit's models are binned in W and L, and
* outside the widest bin the threshold moves with both, so no smaller
* geometry is an exact fraction of the ringamp's. Each size below was kept
* for its tracking on benches/refgen.sp, whose vtop1_track_mv and
* vtop2_track_mv must stay within 3 mV at every corner.

.subckt replica in out on onb vdd vss ratio=5 wn1=4.2 ln1=2.625 wp1=7 lp1=2.1875 wn2=1.5 ln2=0.75 wn5=1 lrsp=24 lrsn=10

* ----------------------------------------------------------------------------
* Input inverter
* ----------------------------------------------------------------------------

* W/L set by the instance. At a quarter of the current the NMOS read 5 mV
* to 9 mV high cut in width alone (4/2) and 4 mV to 14 mV low cut in length
* alone (16/8), so it is cut in both. int1's PMOS (7/2.19) stays in the
* kit's widest bin, where width leaves the threshold alone. int2's 16/1
* read 5 mV to 12 mV low at ff_hot at every longer length, and at a
* quarter of its width (4/1) its error spread over 4.8 mV across the
* corners. int2's replica is therefore cut by three (5.33/1), and int1's by
* five to hold the budget.
xmn1  x1   in   vss  vss  sky130_fd_pr__nfet_01v8     w={wn1} l={ln1} ad={0.29*wn1} as={0.29*wn1} pd={2*wn1+0.58} ps={2*wn1+0.58}
xmp1  x1   in   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w={wp1} l={lp1} ad={0.29*wp1} as={0.29*wp1} pd={2*wp1+0.58} ps={2*wp1+0.58}

* ----------------------------------------------------------------------------
* x1 clamp
* ----------------------------------------------------------------------------

* Cut with the inverter by ratio, so the clamp's share of the x1 current
* stays the ringamp's. The NMOS is two in series at 3/ratio wide, which
* keeps it above the kit's minimum width. The PMOS is one device 1 um wide
* at W/L = 1.5/ratio, in the ringamp's bin of the models, because two in
* series at 6/ratio read 2.4 mV lower at ff_hot in int2's replica.
xmn4a x1   x1   mn4  vss  sky130_fd_pr__nfet_01v8_lvt w={3/ratio} l=2 ad={0.87/ratio} as={0.87/ratio} pd={6/ratio+0.58} ps={6/ratio+0.58}
xmn4b mn4  x1   vss  vss  sky130_fd_pr__nfet_01v8_lvt w={3/ratio} l=2 ad={0.87/ratio} as={0.87/ratio} pd={6/ratio+0.58} ps={6/ratio+0.58}
xmp4  x1   x1   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l={2*ratio/3} ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------

* A quarter of the ringamp's current from here on. Half width and two in
* series keep the gate area, so each node keeps its capacitance while its
* current falls by four, and every pole of the loop moves down with the
* output pole. One device at a quarter of the W/L (0.42/0.84, 0.75/0.75)
* read 2.5 mV high at ff_hot.
xmn2a xns  x1   mn2  vss  sky130_fd_pr__nfet_01v8_lvt w={wn2/2} l={ln2} ad={0.145*wn2} as={0.145*wn2} pd={wn2+0.58} ps={wn2+0.58}
xmn2b mn2  x1   vss  vss  sky130_fd_pr__nfet_01v8_lvt w={wn2/2} l={ln2} ad={0.145*wn2} as={0.145*wn2} pd={wn2+0.58} ps={wn2+0.58}
xmp2a xps  x1   mp2  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.5  l=0.75 ad=0.435  as=0.435  pd=3.58 ps=3.58
xmp2b mp2  x1   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.5  l=0.75 ad=0.435  as=0.435  pd=3.58 ps=3.58

* Four of each ringamp resistor in series, four times its resistance with
* its heads, so the string keeps the ringamp's drops at a quarter of its
* current
xrspa xps  rsp1 vss  sky130_fd_pr__res_high_po w=0.35 l={lrsp}
xrspb rsp1 rsp2 vss  sky130_fd_pr__res_high_po w=0.35 l={lrsp}
xrspc rsp2 rsp3 vss  sky130_fd_pr__res_high_po w=0.35 l={lrsp}
xrspd rsp3 xp   vss  sky130_fd_pr__res_high_po w=0.35 l={lrsp}
xrba  xp   rb1  vss  sky130_fd_pr__res_high_po w=0.35 l=12
xrbb  rb1  rb2  vss  sky130_fd_pr__res_high_po w=0.35 l=12
xrbc  rb2  rb3  vss  sky130_fd_pr__res_high_po w=0.35 l=12
xrbd  rb3  xn   vss  sky130_fd_pr__res_high_po w=0.35 l=12
xrsna xn   rsn1 vss  sky130_fd_pr__res_high_po w=0.35 l={lrsn}
xrsnb rsn1 rsn2 vss  sky130_fd_pr__res_high_po w=0.35 l={lrsn}
xrsnc rsn2 rsn3 vss  sky130_fd_pr__res_high_po w=0.35 l={lrsn}
xrsnd rsn3 xns  vss  sky130_fd_pr__res_high_po w=0.35 l={lrsn}

xrlna xns  rln1 vss  sky130_fd_pr__res_high_po w=0.35 l=60
xrlnb rln1 rln2 vss  sky130_fd_pr__res_high_po w=0.35 l=60
xrlnc rln2 rln3 vss  sky130_fd_pr__res_high_po w=0.35 l=60
xrlnd rln3 vss  vss  sky130_fd_pr__res_high_po w=0.35 l=60
xrlpa xps  rlp1 vss  sky130_fd_pr__res_high_po w=0.35 l=60
xrlpb rlp1 rlp2 vss  sky130_fd_pr__res_high_po w=0.35 l=60
xrlpc rlp2 rlp3 vss  sky130_fd_pr__res_high_po w=0.35 l=60
xrlpd rlp3 vdd  vss  sky130_fd_pr__res_high_po w=0.35 l=60

* ----------------------------------------------------------------------------
* Holding pair
* ----------------------------------------------------------------------------

* Cut like the second stage. The NMOS, already at the kit's minimum width,
* is four in series. Left at full size with the slewing pair, it rang after
* the kick (39 mV below rest after 52 mV at ss_cold), because the output
* pole stayed where the ringamp's is while the stages before it slowed.
xmn3a out  xn   mn3a vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn3b mn3a xn   mn3b vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn3c mn3b xn   mn3c vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn3d mn3c xn   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp3a out  xp   mp3  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.6  l=1.4  ad=0.174  as=0.174  pd=1.78 ps=1.78
xmp3b mp3  xp   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.6  l=1.4  ad=0.174  as=0.174  pd=1.78 ps=1.78

* ----------------------------------------------------------------------------
* Slewing pair
* ----------------------------------------------------------------------------

* Cut like the second stage, because int2's slewing PMOS conducts at rest.
* The switches stay on.
xmn5a out  xns  mn5  vss  sky130_fd_pr__nfet_01v8_lvt w={wn5/2} l=0.5 ad={0.145*wn5} as={0.145*wn5} pd={wn5+0.58} ps={wn5+0.58}
xmn5b mn5  xns  sn   vss  sky130_fd_pr__nfet_01v8_lvt w={wn5/2} l=0.5 ad={0.145*wn5} as={0.145*wn5} pd={wn5+0.58} ps={wn5+0.58}
xmn6a sn   on   mn6  vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xmn6b mn6  on   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xmp5a out  xps  mp5  vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
xmp5b mp5  xps  sp   vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
xmp6a sp   onb  mp6  vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 ad=2.32   as=2.32   pd=16.58 ps=16.58
xmp6b mp6  onb  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 ad=2.32   as=2.32   pd=16.58 ps=16.58

.ends replica
