* ============================================================================
* ringamp.spice  self-biased ring amplifier
* ============================================================================

.subckt ringamp in out on onb vdd vss wn1=8 ln1=1 wp1=32 lp1=2 wn2=1.5 ln2=0.75 wn5=1 lrsp=24 lrsn=10

* Trip-point sigma is 1050 uV at tt. Beside each device is its threshold
* sigma referred to the input at tt, as benches/ringamp.sp prints it. The
* output devices sit behind both gains and are left out.

* ----------------------------------------------------------------------------
* Input inverter
* ----------------------------------------------------------------------------

* Standard NMOS at W/L 8, trip-point matching. int1, which sets the offset,
* takes 16/2 (346 uV). int2 takes 16/2 as well, for its flicker noise: with
* 8/1 the ADC's sample of int2 holding carried enough of it to leave the
* noise estimate at 199.0 uVrms at ff_hot, and 16/2 reads 190.6 uVrms.
xmn1 x1 in vss vss sky130_fd_pr__nfet_01v8     w={wn1} l={ln1} ad={0.29*wn1} as={0.29*wn1} pd={2*wn1+0.58} ps={2*wn1+0.58}

* LVT at W/L 16 keeps ss_cold in strong inversion. int1 takes 32/2 (64 um2,
* 569 uV) because the LVT slope is 10.9 mV um. int2's offset only moves V1,
* so its ringamps take 16/1, a quarter of the gate area on the summing node.
xmp1 x1 in vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wp1} l={lp1} ad={0.29*wp1} as={0.29*wp1} pd={2*wp1+0.58} ps={2*wp1+0.58}

* ----------------------------------------------------------------------------
* x1 clamp
* ----------------------------------------------------------------------------

* The diode pair holds the first-stage gain near 10, so its pole stays high,
* and it clips the x1 swing while slewing. A weaker clamp (gain 20) made the
* hold and reset loops ring at 7 mV to 15 mV. At gain 14 the integrating loop
* rang at ss_cold once the second-stage nodes carried the 10 fF to 13 fF of
* wiring that int1's extraction shows (62 ns to settle), so the pair is
* 1.5 times wider again (159 uV NMOS, 232 uV PMOS).
xmn4 x1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5  l=2    ad=0.435  as=0.435  pd=3.58  ps=3.58
xmp4 x1 x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3    l=2    ad=0.87   as=0.87   pd=6.58  ps=6.58

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------

* 2.25 times the first cut's area at the same W/L, for matching (398 uV
* NMOS, 251 uV PMOS behind the first stage's gain of 8.9). Four times on
* both devices, beside the first x1 clamp, added enough x1 capacitance to
* make the hold loop ring.
*
* int1 takes its NMOS at 2.25/1.125, 2.25 times the default area, because
* its flicker was over half of int1's summing-node noise power from 1 mHz.
* The noise estimate at ff_hot fell from 204.6 to 198.1 uVrms. At 3/1.5 it
* read 195.7 uVrms, but the larger x1 load slowed int1 alone to 39.5 ns at
* ss_cold against the 40 ns row, where 2.25/1.125 reads 31.1 ns.
xmn2 xns x1 vss vss sky130_fd_pr__nfet_01v8_lvt w={wn2} l={ln2} ad={0.29*wn2} as={0.29*wn2} pd={2*wn2+0.58} ps={2*wn2+0.58}
xmp2 xps x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3    l=0.75 ad=0.87   as=0.87   pd=6.58  ps=6.58

* One resistor string from xps to xns. R_B (about 12 kOhm) in the middle sets
* the holding pair's dead zone. The outer resistors (about 22 kOhm and
* 9 kOhm by default) put the slewing pair's gates further off at rest, so
* that pair is on while slewing and carries little once settled. In int1,
* settled at vcm with the pair enabled, it carries 0.2 uA beside the holding
* pair's 2.4 uA at tt, but at ff_hot 3.3 uA (NMOS) and 2.4 uA (PMOS) beside
* 5.7 uA and 6.6 uA.
*
* int2 takes lrsp = 8 and lrsn = 20 (about 7 kOhm and 19 kOhm). The shorter
* PMOS side keeps its slewing PMOS conducting, so a rising output finishes
* its recovery from the ADC's kick at ss_cold (model THD -62.8 to
* -70.5 dBc). That PMOS is then the main pull-up at rest at every corner:
* 1.9 uA against the holding PMOS's 1.3 uA at tt, 7.3 uA against 2.4 uA at
* ff_hot. The longer NMOS side holds the slewing NMOS off at rest (0.06 uA
* at ff_hot, where the default string gave it +0.11 V of overdrive), so the
* holding NMOS alone pulls down.
xrsp xps xp  vss   sky130_fd_pr__res_high_po   w=0.35 l={lrsp}
xrb  xp  xn  vss   sky130_fd_pr__res_high_po   w=0.35 l=12
xrsn xn  xns vss   sky130_fd_pr__res_high_po   w=0.35 l={lrsn}

* About 56 kOhm each. With both second-stage devices saturated, as at
* ss_cold, the stage gain to the holding gates is about 4.5. At rest at tt
* and ff_hot a device is in triode: int1's PMOS (gain 2.2 to 2.9 at tt, 1.6
* to 2.3 at ff_hot), and int2's NMOS, with its PMOS at the edge at tt and in
* triode too at ff_hot (1.4 to 1.7 at tt, 0.6 to 0.7 at ff_hot). int2's
* string drops 0.6 V on its NMOS side, so its second stage rests about
* 0.3 V lower than int1's. The settled gain over 0.35 V each side of vcm is
* then 53 to 58 dB (int1) and 42 to 44 dB (int2) at ff_hot.
xrln xns vss vss   sky130_fd_pr__res_high_po   w=0.35 l=60
xrlp xps vdd vss   sky130_fd_pr__res_high_po   w=0.35 l=60

* ----------------------------------------------------------------------------
* Holding pair
* ----------------------------------------------------------------------------

* Always on and weak, it finishes settling and runs the hold and reset
* loops. L of 1.4 um at low W/L keeps its rest gm small, so those loops stay
* quiet with the short NMOS-side resistor.
xmn3 out xn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.4  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp3 out xp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2  l=1.4  ad=0.348  as=0.348  pd=2.98  ps=2.98

* ----------------------------------------------------------------------------
* Slewing pair
* ----------------------------------------------------------------------------

* Sized for 4 pF at ss_hot. The NMOS is held to 1 um by default because its
* rest gm sets the bandwidth of the noise that C12 and the ADC sample: at
* 2 um the estimate read 327 uVrms at ff_hot. int2 takes 2 um behind its
* longer NMOS-side resistor, which keeps it off at rest, so that a falling
* output recovers from the ADC's kick at ss_hot (model THD -64.5 to
* -73.8 dBc). The series switches, short and at least as wide as the pair
* so that they cost little drive, turn the pair off when on is low.
xmn5 out xns sn  vss sky130_fd_pr__nfet_01v8_lvt w={wn5} l=0.5  ad={0.29*wn5} as={0.29*wn5} pd={2*wn5+0.58} ps={2*wn5+0.58}
xmn6 sn  on  vss vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xmp5 out xps sp  vdd sky130_fd_pr__pfet_01v8_lvt w=8    l=0.5  ad=2.32   as=2.32   pd=16.58 ps=16.58
xmp6 sp  onb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16   l=0.35 ad=4.64   as=4.64   pd=32.58 ps=32.58

.ends ringamp
