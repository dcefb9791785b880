ringamp block bench in its feedback networks
* ============================================================================
* ringamp.sp  ringamp settling, residual, gain, ringing and offset budget
* ============================================================================

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

.param vcm   = {vdd/2}
.param step1 = 0.375
.param step2 = 0.64
.param kick  = {vdd/2}
.param swing = 0.35
.param dump  = {swing*21/8}

vsupply supply 0 {vdd}
vcm     cm     0 {vcm}

* reset released at 100 ns
vrst  rst  0 pwl(0 {vdd} 100n {vdd} 100.5n 0)
vrstb rstb 0 pwl(0 0 100n 0 100.5n {vdd})
von   on   0 {vdd}
voff  off  0 0

* Integrating steps at 200 ns and 1200 ns disturb each output by about
* 150 mV. Each is followed by 1 us with the network held, whose end is the
* settled value.
vdrive1 drive1 0 pwl(0 {vcm} 200n {vcm} 200.5n {vcm+step1} 1200n {vcm+step1} 1200.5n {vcm})
vdrive2 drive2 0 pwl(0 {vcm} 200n {vcm} 200.5n {vcm+step2} 1200n {vcm+step2} 1200.5n {vcm})
vkick   kick   0 pwl(0 0 200n 0 200.5n {kick})

* int2 hold: charge dumped until 250 ns, sampler precharged to vcm until
* 290 ns, switched onto the output from 300 ns to 1300 ns
vdump6  drive6 0 pwl(0 {vcm} 150n {vcm} 150.5n {vcm-dump})
vdump7  drive7 0 pwl(0 {vcm} 150n {vcm} 150.5n {vcm+dump})
vdump   dump   0 pwl(0 {vdd} 250n {vdd} 250.5n 0)
vdumpb  dumpb  0 pwl(0 0 250n 0 250.5n {vdd})
vpre    pre    0 pwl(0 {vdd} 290n {vdd} 290.5n 0)
vpreb   preb   0 pwl(0 0 290n 0 290.5n {vdd})
vadc    adc    0 pwl(0 0 300n 0 300.5n {vdd} 1300n {vdd} 1300.5n 0)
vadcb   adcb   0 pwl(0 {vdd} 300n {vdd} 300.5n 0 1300n 0 1300.5n {vdd})

* ----------------------------------------------------------------------------
* int1 integrating
* ----------------------------------------------------------------------------

vdd1   supply1 0 {vdd}
rdd1   supply1 vdd1 1
xamp1  in1 out1 rstb rst vdd1 0 ringamp wn1=16 ln1=2 wn2=2.25 ln2=1.125
xca1   in1 out1 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=45
xrst1  out1 in1 rst rstb supply 0 tgate
xcin1  in1 drive1 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=8
xcmfb1 in1 cm     sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=2

* C12, CMFB and the next branches
xload1 out1 0 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=14

* wire load, estimated
cwire1 out1 0 0.25p

* ----------------------------------------------------------------------------
* int2 integrating
* ----------------------------------------------------------------------------

vdd2   supply2 0 {vdd}
rdd2   supply2 vdd2 1
xamp2  in2 out2 rstb rst vdd2 0 ringamp wn1=16 ln1=2 wp1=16 lp1=1 wn5=2 lrsp=8 lrsn=20
xcb2   in2 out2 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=21
xcd2   in2 out2 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=4
xrst2  out2 in2 rst rstb supply 0 tgate
xc12   in2 drive2 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=4
xcmfb2 in2 cm     sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=2

* Cfb, ADC sampler and CMFB
xload2 out2 0 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=22

* switch and wire load, estimated so the total reaches 4.0 pF at ss_cold
cwire2 out2 0 0.9p

* ----------------------------------------------------------------------------
* int1 holding, slewing pair off
* ----------------------------------------------------------------------------

vdd3   supply3 0 {vdd}
rdd3   supply3 vdd3 1
xamp3  in3 out3 off on vdd3 0 ringamp wn1=16 ln1=2 wn2=2.25 ln2=1.125
xca3   in3 out3 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=45
xrst3  out3 in3 rst rstb supply 0 tgate
xkick3 in3 kick sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* summing node and wire loads, estimated
cpar3  in3 0 0.3p
cwire3 out3 0 0.1p

* ----------------------------------------------------------------------------
* Reset, unity feedback, slewing pair off
* ----------------------------------------------------------------------------

vdd4   supply4 0 {vdd}
rdd4   supply4 vdd4 1
xamp4  in4 out4 off on vdd4 0 ringamp wn1=16 ln1=2 wn2=2.25 ln2=1.125
xrst4  out4 in4 on off supply 0 tgate
xkick4 in4 kick sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* summing node and wire loads, estimated
cpar4  in4 0 0.3p
cwire4 out4 0 0.1p

* ----------------------------------------------------------------------------
* Static transfer, unity feedback through a level shift
* ----------------------------------------------------------------------------

* int1's ringamp (5) and int2's (8), slewing pairs on as when integrating.
* One swept source moves both outputs. Each offset source is set to vcm less
* its own trip point after the first operating point, so both sweeps are
* centred on vcm.
vsweep   sweep 0 0

vdd5     supply5 0 {vdd}
rdd5     supply5 vdd5 1
eshift5  out5 mid5 sweep 0 1
voffset5 mid5 in5 0
xamp5    in5 out5 on off vdd5 0 ringamp wn1=16 ln1=2 wn2=2.25 ln2=1.125

vdd8     supply8 0 {vdd}
rdd8     supply8 vdd8 1
eshift8  out8 mid8 sweep 0 1
voffset8 mid8 in8 0
xamp8    in8 out8 on off vdd8 0 ringamp wn1=16 ln1=2 wp1=16 lp1=1 wn5=2 lrsp=8 lrsn=20

* ----------------------------------------------------------------------------
* int2 holding with the ADC kick, output high (6) and low (7)
* ----------------------------------------------------------------------------

* CB alone is across the ringamp, as in p2. The dump capacitor stands for
* C12's charge in the last p1 and leaves the summing node isolated at 250 ns.
* The sampler is the ADC's 2 pF, precharged to vcm, through a kit tgate.
vdd6   supply6 0 {vdd}
rdd6   supply6 vdd6 1
xamp6  in6 out6 rstb rst vdd6 0 ringamp wn1=16 ln1=2 wp1=16 lp1=1 wn5=2 lrsp=8 lrsn=20
xcb6   in6 out6 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=21
xrst6  out6 in6 rst rstb supply 0 tgate
xdump6 top6 drive6 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=8
xsw6   top6 in6 dump dumpb supply 0 tgate
xpre6  samp6 cm pre preb supply 0 tgate
xadc6  out6 samp6 adc adcb supply 0 tgate
xsamp6 samp6 0 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=16

* Cd's own switches, the integrator's output load and wiring, estimated
xload6 out6 0 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=4
cpar6  in6 0 0.05p
cwire6 out6 0 0.1p

vdd7   supply7 0 {vdd}
rdd7   supply7 vdd7 1
xamp7  in7 out7 rstb rst vdd7 0 ringamp wn1=16 ln1=2 wp1=16 lp1=1 wn5=2 lrsp=8 lrsn=20
xcb7   in7 out7 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=21
xrst7  out7 in7 rst rstb supply 0 tgate
xdump7 top7 drive7 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=8
xsw7   top7 in7 dump dumpb supply 0 tgate
xpre7  samp7 cm pre preb supply 0 tgate
xadc7  out7 samp7 adc adcb supply 0 tgate
xsamp7 samp7 0 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=16
xload7 out7 0 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=4
cpar7  in7 0 0.05p
cwire7 out7 0 0.1p

.control
set num_threads=1
set failed = 0

* ----------------------------------------------------------------------------
* Trip point and offset budget
* ----------------------------------------------------------------------------

op
let vtrip = v(in5)
let vtrip2 = v(in8)
let offset5 = v(cm) - vtrip
let offset8 = v(cm) - vtrip2
let gm_n = @m.xamp5.xmn1.msky130_fd_pr__nfet_01v8[gm]
let gm_p = @m.xamp5.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_ratio = gm_p/gm_n
set vtrip = "$&vtrip"
set vtrip2 = "$&vtrip2"
set gm_ratio = "$&gm_ratio"
alter voffset5 dc = $&offset5
alter voffset8 dc = $&offset8

* Threshold sigma of each device from the kit's slope over sqrt(W L),
* referred to the input by its gm over the input pair's gm. A second-stage
* device refers to x1 by its share of the second-stage gm, then through the
* first-stage gain. The output pairs are left out, behind two gains.
let gm_input = gm_n + gm_p
let gm_cn = @m.xamp5.xmn4.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_cp = @m.xamp5.xmp4.msky130_fd_pr__pfet_01v8_lvt[gm]
let g_x1 = @m.xamp5.xmn1.msky130_fd_pr__nfet_01v8[gds] + @m.xamp5.xmp1.msky130_fd_pr__pfet_01v8_lvt[gds] + gm_cn + gm_cp + @m.xamp5.xmn4.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xamp5.xmp4.msky130_fd_pr__pfet_01v8_lvt[gds]
let gain_x1 = gm_input/g_x1
let gm_2n = @m.xamp5.xmn2.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_2p = @m.xamp5.xmp2.msky130_fd_pr__pfet_01v8_lvt[gm]
let area_n1 = sqrt(@m.xamp5.xmn1.msky130_fd_pr__nfet_01v8[w]*@m.xamp5.xmn1.msky130_fd_pr__nfet_01v8[l])*1e6
let area_p1 = sqrt(@m.xamp5.xmp1.msky130_fd_pr__pfet_01v8_lvt[w]*@m.xamp5.xmp1.msky130_fd_pr__pfet_01v8_lvt[l])*1e6
let area_cn = sqrt(@m.xamp5.xmn4.msky130_fd_pr__nfet_01v8_lvt[w]*@m.xamp5.xmn4.msky130_fd_pr__nfet_01v8_lvt[l])*1e6
let area_cp = sqrt(@m.xamp5.xmp4.msky130_fd_pr__pfet_01v8_lvt[w]*@m.xamp5.xmp4.msky130_fd_pr__pfet_01v8_lvt[l])*1e6
let area_2n = sqrt(@m.xamp5.xmn2.msky130_fd_pr__nfet_01v8_lvt[w]*@m.xamp5.xmn2.msky130_fd_pr__nfet_01v8_lvt[l])*1e6
let area_2p = sqrt(@m.xamp5.xmp2.msky130_fd_pr__pfet_01v8_lvt[w]*@m.xamp5.xmp2.msky130_fd_pr__pfet_01v8_lvt[l])*1e6
let sigma_n1_uv = 3360/area_n1*gm_n/gm_input
let sigma_p1_uv = 10890/area_p1*gm_p/gm_input
let sigma_cn_uv = 5456/area_cn*gm_cn/gm_input
let sigma_cp_uv = 10890/area_cp*gm_cp/gm_input
let sigma_2n_uv = 5456/area_2n*gm_2n/(gm_2n + gm_2p)/gain_x1
let sigma_2p_uv = 10890/area_2p*gm_2p/(gm_2n + gm_2p)/gain_x1
let trip_sigma_uv = sqrt(sigma_n1_uv^2 + sigma_p1_uv^2 + sigma_cn_uv^2 + sigma_cp_uv^2 + sigma_2n_uv^2 + sigma_2p_uv^2)

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------

save v(in1) v(out1) v(in2) v(out2) v(out3) v(out4) i(vdd1) v(in5) v(out5) v(in8) v(out8) v(cm) v(out6) v(out7)
tran 20p 3.4u 0 0.1n

* Settling and end-of-phase points, int1 then int2, each step up then down.
* The phase ends 45 ns after its edge. The settled value is read 990 ns
* after the edge, so an output not within 1 mV by the phase end reads over
* 45 ns. Inputs are taken relative to the trip point because meas keeps
* only seven digits, which would quantize them to 0.1 uV.
let settle = vector(4)
let vin_end = vector(4)
let vout_end = vector(4)
let case = 0
foreach net 1 2
  foreach edge 200 1200
    let t_edge = $edge*1e-9
    let t_end = t_edge + 45e-9
    let t_final = t_edge + 990e-9
    let final = 1e99
    let vin = 1e99
    let vout = 1e99
    let tlast = 1e99
    meas tran final find v(out$net) at=$&t_final
    let input = v(in$net) - $vtrip
    meas tran vin   find input      at=$&t_end
    meas tran vout  find v(out$net) at=$&t_end
    let error = abs(v(out$net) - final)
    meas tran tlast when error=1e-3 cross=last from=$&t_edge to=$&t_final
    if final > 1e98 | vin > 1e98 | vout > 1e98 | tlast > 1e98
      echo "ERROR: int$net settling after $edge ns not measured"
      set failed = 1
    end
    let settle[case] = (tlast - t_edge)*1e9
    let vin_end[case] = vin
    let vout_end[case] = vout
    let case = case + 1
  end
end
let settle_int1_ns = vecmax(settle[0,1])
let settle_int2_ns = vecmax(settle[2,3])

* int2 hold, recovery from the ADC kick against the value 990 ns later with
* the sampler still on, and the error left when the ADC holds 38 ns after it
let kick_settle = vector(2)
let kick_error = vector(2)
let kick_start = vector(2)
let case = 0
foreach net 6 7
  let final = 1e99
  let before = 1e99
  let held = 1e99
  let tlast = 1e99
  meas tran final  find v(out$net) at=1290n
  meas tran before find v(out$net) at=299n
  meas tran held   find v(out$net) at=338n
  let error = abs(v(out$net) - final)
  meas tran tlast when error=1e-3 cross=last from=300n to=1290n
  if final > 1e98 | before > 1e98 | held > 1e98 | tlast > 1e98
    echo "ERROR: int2 hold case $net not measured"
    set failed = 1
  end
  let kick_settle[case] = (tlast - 300e-9)*1e9
  let kick_error[case] = (held - final)*1e3
  let kick_start[case] = (before - v(cm)[0])*1e3
  let case = case + 1
end
let settle_int2_hold_ns = vecmax(kick_settle)
let hold_error_pos_mv = kick_error[0]
let hold_error_neg_mv = kick_error[1]
let hold_start_pos_mv = kick_start[0]
let hold_start_neg_mv = kick_start[1]

* supply current, int1 settled
let idd = 1e99
meas tran idd avg i(vdd1) from=2.2u to=2.4u
let idd_ua = -idd*1e6

* ringing over 2 us after slewing, int2 hold after the sampler opens
let ring_hold = 1e99
let ring_reset = 1e99
let ring_high = 1e99
let ring_low = 1e99
meas tran ring_hold  pp v(out3) from=300n to=2.3u
meas tran ring_reset pp v(out4) from=300n to=2.3u
meas tran ring_high  pp v(out6) from=1.35u to=3.35u
meas tran ring_low   pp v(out7) from=1.35u to=3.35u
if idd > 1e98 | ring_hold > 1e98 | ring_reset > 1e98 | ring_high > 1e98 | ring_low > 1e98
  echo "ERROR: supply current or ringing not measured"
  set failed = 1
end
let ring_hold_mv = ring_hold*1e3
let ring_reset_mv = ring_reset*1e3
let ring_hold2_mv = max(ring_high, ring_low)*1e3

* ----------------------------------------------------------------------------
* Static transfer
* ----------------------------------------------------------------------------

* Tighten the tolerances because the input moves only microvolts over the
* sweep. The run's HSPICE compatibility mode solves every point of a DC
* sweep afresh by gmin stepping, and at ss_cold some points never reach a
* reltol of 1e-7 and stall in a transient operating point, so reltol is
* 1e-6 (design note "Ringamp block bench stalls at ss_cold").
option reltol=1e-6 abstol=1e-15 vntol=1e-10
dc vsweep -0.45 0.45 1m

let input1 = v(in5) - $vtrip
let output1 = v(out5)
let input2 = v(in8) - $vtrip2
let output2 = v(out8)

* int1 residual, from above after the rising step and from below after the
* falling one, against the static input for the same output
let vin_end = tran1.vin_end
let vout_end = tran1.vout_end
let residual = vector(2)
foreach case 0 1
  let target = vout_end[$case]
  let vstatic = 1e99
  meas dc vstatic find input1 when output1=$&target
  if vstatic > 1e98
    echo "ERROR: static input for case $case not found"
    set failed = 1
  end
  let residual[$case] = (vin_end[$case] - vstatic)*1e6
end
let residual_pos_uv = residual[0]
let residual_neg_uv = residual[1]

* gain over 40 mV of output around mid-swing and 0.35 V each side, int1's
* ringamp then int2's
let vcm = v(cm)[0]
let gain = vector(6)
let point = 0
foreach stage 1 2
  foreach shift 0 -0.35 0.35
    let target_low = vcm + $shift - 0.02
    let target_high = vcm + $shift + 0.02
    let vlow = 1e99
    let vhigh = 1e99
    meas dc vlow  find input$stage when output$stage=$&target_low
    meas dc vhigh find input$stage when output$stage=$&target_high
    if vlow > 1e98 | vhigh > 1e98
      echo "ERROR: gain of int$stage's ringamp at $shift V not measured"
      set failed = 1
    end
    let gain[point] = 20*log10(0.04/abs(vhigh - vlow))
    let point = point + 1
  end
end
let gain_int1_mid_db = gain[0]
let gain_int1_lo_db = gain[1]
let gain_int1_hi_db = gain[2]
let gain_int2_mid_db = gain[3]
let gain_int2_lo_db = gain[4]
let gain_int2_hi_db = gain[5]

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let settle_int1_ns = tran1.settle_int1_ns
let settle_int2_ns = tran1.settle_int2_ns
let settle_int2_hold_ns = tran1.settle_int2_hold_ns
let hold_error_pos_mv = tran1.hold_error_pos_mv
let hold_error_neg_mv = tran1.hold_error_neg_mv
let hold_start_pos_mv = tran1.hold_start_pos_mv
let hold_start_neg_mv = tran1.hold_start_neg_mv
let ring_hold_mv = tran1.ring_hold_mv
let ring_reset_mv = tran1.ring_reset_mv
let ring_hold2_mv = tran1.ring_hold2_mv
let idd_ua = tran1.idd_ua
let trip_sigma_uv = op1.trip_sigma_uv
let sigma_n1_uv = op1.sigma_n1_uv
let sigma_p1_uv = op1.sigma_p1_uv
let sigma_cn_uv = op1.sigma_cn_uv
let sigma_cp_uv = op1.sigma_cp_uv
let sigma_2n_uv = op1.sigma_2n_uv
let sigma_2p_uv = op1.sigma_2p_uv
let gain_x1 = op1.gain_x1

echo "residual_pos_uv = $&residual_pos_uv"
echo "residual_neg_uv = $&residual_neg_uv"
echo "gain_int1_mid_db = $&gain_int1_mid_db"
echo "gain_int1_lo_db = $&gain_int1_lo_db"
echo "gain_int1_hi_db = $&gain_int1_hi_db"
echo "gain_int2_mid_db = $&gain_int2_mid_db"
echo "gain_int2_lo_db = $&gain_int2_lo_db"
echo "gain_int2_hi_db = $&gain_int2_hi_db"
echo "gm_ratio = $gm_ratio"
echo "trip_v = $vtrip"
echo "gain_x1 = $&gain_x1"
echo "sigma_n1_uv = $&sigma_n1_uv"
echo "sigma_p1_uv = $&sigma_p1_uv"
echo "sigma_cn_uv = $&sigma_cn_uv"
echo "sigma_cp_uv = $&sigma_cp_uv"
echo "sigma_2n_uv = $&sigma_2n_uv"
echo "sigma_2p_uv = $&sigma_2p_uv"
echo "trip_sigma_uv = $&trip_sigma_uv"
echo "settle_int1_ns = $&settle_int1_ns"
echo "settle_int2_ns = $&settle_int2_ns"
echo "settle_int2_hold_ns = $&settle_int2_hold_ns"
echo "hold_start_pos_mv = $&hold_start_pos_mv"
echo "hold_start_neg_mv = $&hold_start_neg_mv"
echo "hold_error_pos_mv = $&hold_error_pos_mv"
echo "hold_error_neg_mv = $&hold_error_neg_mv"
echo "ring_hold_mv = $&ring_hold_mv"
echo "ring_reset_mv = $&ring_reset_mv"
echo "ring_hold2_mv = $&ring_hold2_mv"
echo "idd_ua = $&idd_ua"

if $failed eq 1
  quit 1
end
.endc

.end
