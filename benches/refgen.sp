refgen levels, current and kick recovery
* ============================================================================
* refgen.sp  reference levels and kick recovery
* ============================================================================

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

.control
set num_threads=1
save v(vcm) v(vtop1) v(vtop2) i(vsupply)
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

let vcm_peak = -1
let vtop1_peak = -1
let vtop2_peak = -1
meas tran vcm_peak  max v(vcm)  from=200n to=3u
meas tran vtop1_peak max v(vtop1) from=200n to=3u
meas tran vtop2_peak max v(vtop2) from=200n to=3u
if vcm_peak < 0 | vtop1_peak < 0 | vtop2_peak < 0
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
  let idd_ua = -idd_avg*1e6
  let vcm_kick_mv = (vcm_peak - vcm_rest)*1e3
  let vtop1_kick_mv = (vtop1_peak - vtop1_rest)*1e3
  let vtop2_kick_mv = (vtop2_peak - vtop2_rest)*1e3
  let vcm_recover_ns = (vcm_settled - 200.25n)*1e9
  let vtop1_recover_ns = (vtop1_settled - 200.25n)*1e9
  let vtop2_recover_ns = (vtop2_settled - 200.25n)*1e9
  echo "vcm = $&vcm"
  echo "vtop1 = $&vtop1"
  echo "vtop2 = $&vtop2"
  echo "idd_ua = $&idd_ua"
  echo "vcm_kick_mv = $&vcm_kick_mv"
  echo "vcm_recover_ns = $&vcm_recover_ns"
  echo "vtop1_kick_mv = $&vtop1_kick_mv"
  echo "vtop2_kick_mv = $&vtop2_kick_mv"
  echo "vtop1_recover_ns = $&vtop1_recover_ns"
  echo "vtop2_recover_ns = $&vtop2_recover_ns"
end
.endc

.end
