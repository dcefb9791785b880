refgen levels, current and kick recovery
* ============================================================================
* refgen.sp  reference levels and kick recovery
* ============================================================================
* Levels and supply current at rest from 150 ns to 200 ns, then a charge
* kick at 200 ns. vtop1_track_mv and vtop2_track_mv are each reference less
* the summing-node level of its own integrator's ringamp, both at rest.

vsupply vsource 0 {vdd}
rsupply vsource vdd 1

xdut vcm vtop1 vtop2 vdd 0 refgen

* ----------------------------------------------------------------------------
* Charge kick
* ----------------------------------------------------------------------------

* two 0.5 pF plates on each reference, far side stepped by 0.3 V
vkick kick 0 pwl(0 0 200n 0 200.5n 0.3)
ckcm  kick vcm  1p
cktop1 kick vtop1 1p
cktop2 kick vtop2 1p

* ----------------------------------------------------------------------------
* Summing-node levels
* ----------------------------------------------------------------------------

* A full-size ringamp of each integrator, slewing pair on as while
* integrating, its input servoed until its output sits at vcm. The servo
* node has no DC path, so the operating point solves the loop exactly and
* the transient starts settled. The input is held within 0.4 V of vdd/2,
* because the unbounded servo let the operating point at ss_cold settle
* on a false solution with the input at -1.7 kV. The copy of refgen's
* supply keeps their current out of idd_ua.
esumsupply sumvdd 0 vdd 0 1
xsum1  sum1 sumout1 sumvdd 0 sumvdd 0  ringamp wn1=16 ln1=2 wn2=2.25 ln2=1.125
xsum2  sum2 sumout2 sumvdd 0 sumvdd 0  ringamp wn1=16 ln1=2 wp1=16 lp1=1 wn5=2 lrsp=8 lrsn=20
csumout1 sumout1 0 0.5p
csumout2 sumout2 0 0.5p

bsum1   sum1 0 v = {vdd/2} + 0.4*tanh((v(servo1) - {vdd/2})/0.4)
bsum2   sum2 0 v = {vdd/2} + 0.4*tanh((v(servo2) - {vdd/2})/0.4)
bservo1 0 servo1 i = 1u*(v(sumout1) - v(vcm))
bservo2 0 servo2 i = 1u*(v(sumout2) - v(vcm))
cservo1 servo1 0 1n
cservo2 servo2 0 1n

.control
set num_threads=1
save v(vcm) v(vtop1) v(vtop2) i(vsupply) v(sum1) v(sum2) v(sumout1) v(sumout2)
tran 0.1n 3u

let failed = 0
let vcm_rest = -1
let vtop1_rest = -1
let vtop2_rest = -1
let idd_avg = 1
meas tran vcm_rest  avg v(vcm)  from=150n to=200n
meas tran vtop1_rest avg v(vtop1) from=150n to=200n
meas tran vtop2_rest avg v(vtop2) from=150n to=200n
meas tran idd_avg   avg i(vsupply) from=150n to=200n
if vcm_rest < 0 | vtop1_rest < 0 | vtop2_rest < 0 | idd_avg > 0
  let failed = failed + 1
end

* A servoed output more than 1 mV from vcm has not settled
let sum1_rest = -1
let sum2_rest = -1
let sumout1_rest = -1
let sumout2_rest = -1
meas tran sum1_rest    avg v(sum1)    from=150n to=200n
meas tran sum2_rest    avg v(sum2)    from=150n to=200n
meas tran sumout1_rest avg v(sumout1) from=150n to=200n
meas tran sumout2_rest avg v(sumout2) from=150n to=200n
if sum1_rest < 0 | sum2_rest < 0 | abs(sumout1_rest - vcm_rest) > 1m | abs(sumout2_rest - vcm_rest) > 1m
  let failed = failed + 1
end

let vcm_peak = -1
let vtop1_peak = -1
let vtop2_peak = -1
meas tran vcm_peak  max v(vcm)  from=200n to=3u
meas tran vtop1_peak max v(vtop1) from=200n to=3u
meas tran vtop2_peak max v(vtop2) from=200n to=3u
if vcm_peak < 0 | vtop1_peak < 0 | vtop2_peak < 0
  let failed = failed + 1
end

* the swing below rest after the kick, zero for a clean recovery
let vtop1_low = -1
let vtop2_low = -1
meas tran vtop1_low min v(vtop1) from=200n to=3u
meas tran vtop2_low min v(vtop2) from=200n to=3u
if vtop1_low < 0 | vtop2_low < 0
  let failed = failed + 1
end

let vcm_band = vcm_rest + 1m
let vtop1_band = vtop1_rest + 1m
let vtop2_band = vtop2_rest + 1m
let vcm_settled = -1
let vtop1_settled = -1
let vtop2_settled = -1
meas tran vcm_settled  when v(vcm)=$&vcm_band   fall=last
meas tran vtop1_settled when v(vtop1)=$&vtop1_band fall=last
meas tran vtop2_settled when v(vtop2)=$&vtop2_band fall=last
if vcm_settled < 0 | vtop1_settled < 0 | vtop2_settled < 0
  let failed = failed + 1
end

if failed > 0
  echo "error: $&failed refgen measures failed"
else
  let vcm = vcm_rest
  let vtop1 = vtop1_rest
  let vtop2 = vtop2_rest
  let vtop1_track_mv = (vtop1_rest - sum1_rest)*1e3
  let vtop2_track_mv = (vtop2_rest - sum2_rest)*1e3
  let idd_ua = -idd_avg*1e6
  let vcm_kick_mv = (vcm_peak - vcm_rest)*1e3
  let vtop1_kick_mv = (vtop1_peak - vtop1_rest)*1e3
  let vtop2_kick_mv = (vtop2_peak - vtop2_rest)*1e3
  let vcm_recover_ns = (vcm_settled - 200.25n)*1e9
  let vtop1_undershoot_mv = (vtop1_rest - vtop1_low)*1e3
  let vtop2_undershoot_mv = (vtop2_rest - vtop2_low)*1e3
  let vtop1_recover_ns = (vtop1_settled - 200.25n)*1e9
  let vtop2_recover_ns = (vtop2_settled - 200.25n)*1e9
  echo "vcm = $&vcm"
  echo "vtop1 = $&vtop1"
  echo "vtop2 = $&vtop2"
  echo "vtop1_track_mv = $&vtop1_track_mv"
  echo "vtop2_track_mv = $&vtop2_track_mv"
  echo "idd_ua = $&idd_ua"
  echo "vcm_kick_mv = $&vcm_kick_mv"
  echo "vcm_recover_ns = $&vcm_recover_ns"
  echo "vtop1_kick_mv = $&vtop1_kick_mv"
  echo "vtop2_kick_mv = $&vtop2_kick_mv"
  echo "vtop1_undershoot_mv = $&vtop1_undershoot_mv"
  echo "vtop2_undershoot_mv = $&vtop2_undershoot_mv"
  echo "vtop1_recover_ns = $&vtop1_recover_ns"
  echo "vtop2_recover_ns = $&vtop2_recover_ns"
end
.endc

.end
