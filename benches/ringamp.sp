ringamp block bench in its feedback networks
* ============================================================================
* ringamp.sp  ringamp settling, residual, gain and ringing
* ============================================================================

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

.param vcm   = {vdd/2}
.param step1 = 0.375
.param step2 = 0.64
.param kick  = {vdd/2}

vsupply supply 0 {vdd}
vcm     cm     0 {vcm}

* reset released at 100 ns
vrst  rst  0 pwl(0 {vdd} 100n {vdd} 100.5n 0)
vrstb rstb 0 pwl(0 0 100n 0 100.5n {vdd})
von   on   0 {vdd}
voff  off  0 0

* Integrating steps at 200 ns and 300 ns disturb each output by about 150 mV.
vdrive1 drive1 0 pwl(0 {vcm} 200n {vcm} 200.5n {vcm+step1} 300n {vcm+step1} 300.5n {vcm})
vdrive2 drive2 0 pwl(0 {vcm} 200n {vcm} 200.5n {vcm+step2} 300n {vcm+step2} 300.5n {vcm})
vkick   kick   0 pwl(0 0 200n 0 200.5n {kick})

* ----------------------------------------------------------------------------
* int1 integrating
* ----------------------------------------------------------------------------

vdd1   supply1 0 {vdd}
rdd1   supply1 vdd1 1
xamp1  in1 out1 vdd1 0 ringamp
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
xamp2  in2 out2 vdd2 0 ringamp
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
* int1 holding
* ----------------------------------------------------------------------------

vdd3   supply3 0 {vdd}
rdd3   supply3 vdd3 1
xamp3  in3 out3 vdd3 0 ringamp
xca3   in3 out3 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=45
xrst3  out3 in3 rst rstb supply 0 tgate
xkick3 in3 kick sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* summing node and wire loads, estimated
cpar3  in3 0 0.3p
cwire3 out3 0 0.1p

* ----------------------------------------------------------------------------
* Reset, unity feedback
* ----------------------------------------------------------------------------

vdd4   supply4 0 {vdd}
rdd4   supply4 vdd4 1
xamp4  in4 out4 vdd4 0 ringamp
xrst4  out4 in4 on off supply 0 tgate
xkick4 in4 kick sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* summing node and wire loads, estimated
cpar4  in4 0 0.3p
cwire4 out4 0 0.1p

* ----------------------------------------------------------------------------
* Static transfer, unity feedback through a level shift
* ----------------------------------------------------------------------------

vdd5   supply5 0 {vdd}
rdd5   supply5 vdd5 1
vshift out5 in5 0
xamp5  in5 out5 vdd5 0 ringamp

.control
set num_threads=1
set failed = 0

* ----------------------------------------------------------------------------
* Trip point
* ----------------------------------------------------------------------------

op
let vtrip = v(in5)
let gm_n = @m.xamp5.xmn1.msky130_fd_pr__nfet_01v8[gm]
let gm_p = @m.xamp5.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_ratio = gm_p/gm_n
set vtrip = "$&vtrip"
set gm_ratio = "$&gm_ratio"

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------

save v(in1) v(out1) v(in2) v(out2) v(out3) v(out4) i(vdd1) v(in5) v(out5) v(cm)
tran 20p 2.4u 0 0.1n

* Settling and end-of-phase points, int1 then int2, each step up then down.
* The phase ends 45 ns after its edge and the final value is read at 95 ns.
* Inputs are taken relative to the trip point because meas keeps only seven
* digits, which would quantize them to 0.1 uV.
let settle = vector(4)
let vin_end = vector(4)
let vout_end = vector(4)
let case = 0
foreach net 1 2
  foreach edge 200 300
    let t_edge = $edge*1e-9
    let t_end = t_edge + 45e-9
    let t_final = t_edge + 95e-9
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

* supply current, int1 settled
let idd = 1e99
meas tran idd avg i(vdd1) from=2.2u to=2.4u
let idd_ua = -idd*1e6

* ringing over 2 us after slewing
let ring_hold = 1e99
let ring_reset = 1e99
meas tran ring_hold  pp v(out3) from=300n to=2.3u
meas tran ring_reset pp v(out4) from=300n to=2.3u
if idd > 1e98 | ring_hold > 1e98 | ring_reset > 1e98
  echo "ERROR: supply current or ringing not measured"
  set failed = 1
end
let ring_hold_mv = ring_hold*1e3
let ring_reset_mv = ring_reset*1e3

* ----------------------------------------------------------------------------
* Static transfer
* ----------------------------------------------------------------------------

* Tighten the tolerances because the input moves only microvolts over the sweep.
option reltol=1e-7 abstol=1e-15 vntol=1e-10
let sweep_low = v(cm)[0] - 0.45 - $vtrip
let sweep_high = v(cm)[0] + 0.45 - $vtrip
dc vshift $&sweep_low $&sweep_high 1m

let input = v(in5) - $vtrip

* int1 residual, from above after the rising step and from below after the
* falling one, against the static input for the same output
let vin_end = tran1.vin_end
let vout_end = tran1.vout_end
let residual = vector(2)
foreach case 0 1
  let target = vout_end[$case]
  let vstatic = 1e99
  meas dc vstatic find input when v(out5)=$&target
  if vstatic > 1e98
    echo "ERROR: static input for case $case not found"
    set failed = 1
  end
  let residual[$case] = (vin_end[$case] - vstatic)*1e6
end
let residual_pos_uv = residual[0]
let residual_neg_uv = residual[1]

* gain over 40 mV of output around each point
let vcm = v(cm)[0]
let gain = vector(3)
let point = 0
foreach shift 0 -0.35 0.35
  let target_low = vcm + $shift - 0.02
  let target_high = vcm + $shift + 0.02
  let vlow = 1e99
  let vhigh = 1e99
  meas dc vlow  find input when v(out5)=$&target_low
  meas dc vhigh find input when v(out5)=$&target_high
  if vlow > 1e98 | vhigh > 1e98
    echo "ERROR: gain at $shift V not measured"
    set failed = 1
  end
  let gain[point] = 20*log10(0.04/abs(vhigh - vlow))
  let point = point + 1
end
let gain_mid_db = gain[0]
let gain_lo_db = gain[1]
let gain_hi_db = gain[2]

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let settle_int1_ns = tran1.settle_int1_ns
let settle_int2_ns = tran1.settle_int2_ns
let ring_hold_mv = tran1.ring_hold_mv
let ring_reset_mv = tran1.ring_reset_mv
let idd_ua = tran1.idd_ua

echo "residual_pos_uv = $&residual_pos_uv"
echo "residual_neg_uv = $&residual_neg_uv"
echo "gain_mid_db = $&gain_mid_db"
echo "gain_lo_db = $&gain_lo_db"
echo "gain_hi_db = $&gain_hi_db"
echo "gm_ratio = $gm_ratio"
echo "trip_v = $vtrip"
echo "settle_int1_ns = $&settle_int1_ns"
echo "settle_int2_ns = $&settle_int2_ns"
echo "ring_hold_mv = $&ring_hold_mv"
echo "ring_reset_mv = $&ring_reset_mv"
echo "idd_ua = $&idd_ua"

if $failed eq 1
  quit 1
end
.endc

.end
