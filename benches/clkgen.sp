clkgen timing and supply current
* ============================================================================
* clkgen.sp  phase timing, edges and current
* ============================================================================

.csparam supply = {vdd}

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------

vsupply vsource 0 {vdd}
rsupply vsource vdd 1

vclock  clksource 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
rclock  clksource clk 50

* run rises while clk is low, after three cycles
vrun    run 0 pwl(0 0 320n 0 320.5n {vdd})

xdut clk run p1 p1b p1d p1db p2 p2b p2d p2db sample vdd 0 clkgen

* ----------------------------------------------------------------------------
* Estimated loads
* ----------------------------------------------------------------------------

* about ten transmission gates plus wire on each phase line
cp1   p1   0 0.4p
cp1b  p1b  0 0.4p
cp1d  p1d  0 0.4p
cp1db p1db 0 0.4p
cp2   p2   0 0.4p
cp2b  p2b  0 0.4p
cp2d  p2d  0 0.4p
cp2db p2db 0 0.4p

* ADC sampling switch plus pin wire
csample sample 0 0.2p

.control
set num_threads=1
save v(clk) v(run) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(sample) i(vsupply)
tran 20p 960n

let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let failed = 0

* ----------------------------------------------------------------------------
* Run held low
* ----------------------------------------------------------------------------

* p1 and p1d off, p2 and p2d held, sample low
let p1_peak = -99
let p1d_peak = -99
let sample_peak = -99
let p2_dip = -99
let p2d_dip = -99
meas tran p1_peak     max v(p1)     from=10n to=315n
meas tran p1d_peak    max v(p1d)    from=10n to=315n
meas tran sample_peak max v(sample) from=10n to=315n
meas tran p2_dip      min v(p2)     from=10n to=315n
meas tran p2d_dip     min v(p2d)    from=10n to=315n
compose held values $&p1_peak $&p1d_peak $&sample_peak $&p2_dip $&p2d_dip
if vecmin(held) < -50
  let failed = failed + 1
end
let run_low_ok = 0
if p1_peak < low & p1d_peak < low & sample_peak < low & p2_dip > high & p2d_dip > high
  let run_low_ok = 1
end

* ----------------------------------------------------------------------------
* Phase timing, four cycles
* ----------------------------------------------------------------------------

let gap_min = 1
let gap_max = 0
let lag_min = 1
let lag_max = 0
let lead_min = 1
let skew_max = 0
let clear_min = 1

foreach cycle 0 1 2 3
  let rise_window = 540n + $cycle*100n
  let fall_window = rise_window + 30n

  let tp2f = -1
  let tp2df = -1
  let tp2bf = -1
  let tsf = -1
  let tp1r = -1
  let tp1dr = -1
  let tp1br = -1
  let tp1f = -1
  let tp1df = -1
  let tp1bf = -1
  let tp2r = -1
  let tp2dr = -1
  let tp2br = -1

  * clk rising, p2 ends and p1 begins
  meas tran tp2f  when v(p2)=$&half     fall=1 td=$&rise_window
  meas tran tp2df when v(p2d)=$&half    fall=1 td=$&rise_window
  meas tran tp2br when v(p2b)=$&half    rise=1 td=$&rise_window
  meas tran tsf   when v(sample)=$&half fall=1 td=$&rise_window
  meas tran tp1r  when v(p1)=$&half     rise=1 td=$&rise_window
  meas tran tp1dr when v(p1d)=$&half    rise=1 td=$&rise_window
  meas tran tp1bf when v(p1b)=$&half    fall=1 td=$&rise_window

  * clk falling, p1 ends and p2 begins
  meas tran tp1f  when v(p1)=$&half     fall=1 td=$&fall_window
  meas tran tp1df when v(p1d)=$&half    fall=1 td=$&fall_window
  meas tran tp1br when v(p1b)=$&half    rise=1 td=$&fall_window
  meas tran tp2r  when v(p2)=$&half     rise=1 td=$&fall_window
  meas tran tp2dr when v(p2d)=$&half    rise=1 td=$&fall_window
  meas tran tp2bf when v(p2b)=$&half    fall=1 td=$&fall_window

  compose found values $&tp2f $&tp2df $&tp2br $&tsf $&tp1r $&tp1dr $&tp1bf $&tp1f $&tp1df $&tp1br $&tp2r $&tp2dr $&tp2bf
  if vecmin(found) < 0
    let failed = failed + 1
  end

  let gap_a = tp1r - tp2f
  let gap_b = tp2r - tp1f
  let lag_a = tp1dr - tp1r
  let lag_b = tp1df - tp1f
  let lag_c = tp2dr - tp2r
  let lag_d = tp2df - tp2f
  let skew_a = abs(tp1bf - tp1r)
  let skew_b = abs(tp1br - tp1f)
  let skew_c = abs(tp2bf - tp2r)
  let skew_d = abs(tp2br - tp2f)
  let clear_a = tp1r - tp2df
  let clear_b = tp2r - tp1df
  let lead = tp2f - tsf

  * Vectors, not compose: compose reads "1 -2e-10" as one difference, so a
  * negative lead or gap would vanish into the starting value.
  let gaps = vector(2)
  let gaps[0] = gap_a
  let gaps[1] = gap_b
  let lags = vector(4)
  let lags[0] = lag_a
  let lags[1] = lag_b
  let lags[2] = lag_c
  let lags[3] = lag_d
  let skews = vector(4)
  let skews[0] = skew_a
  let skews[1] = skew_b
  let skews[2] = skew_c
  let skews[3] = skew_d
  let clears = vector(2)
  let clears[0] = clear_a
  let clears[1] = clear_b
  if vecmin(gaps) < gap_min
    let gap_min = vecmin(gaps)
  end
  if vecmax(gaps) > gap_max
    let gap_max = vecmax(gaps)
  end
  if vecmin(lags) < lag_min
    let lag_min = vecmin(lags)
  end
  if vecmax(lags) > lag_max
    let lag_max = vecmax(lags)
  end
  if vecmax(skews) > skew_max
    let skew_max = vecmax(skews)
  end
  if vecmin(clears) < clear_min
    let clear_min = vecmin(clears)
  end
  if lead < lead_min
    let lead_min = lead
  end
end

* ----------------------------------------------------------------------------
* Phase line edges, one cycle
* ----------------------------------------------------------------------------

let edge_max = 0
foreach line p1 p1b p1d p1db p2 p2b p2d p2db
  let rise_time = -1
  let fall_time = -1
  meas tran rise_time trig v($line) val=$&low rise=1 td=740n targ v($line) val=$&high rise=1 td=740n
  meas tran fall_time trig v($line) val=$&high fall=1 td=740n targ v($line) val=$&low fall=1 td=740n
  if rise_time < 0 | fall_time < 0
    let failed = failed + 1
  end
  compose edges values $&edge_max $&rise_time $&fall_time
  let edge_max = vecmax(edges)
end

* ----------------------------------------------------------------------------
* Supply current, four whole cycles
* ----------------------------------------------------------------------------

let idd_avg = 1
meas tran idd_avg avg i(vsupply) from=540n to=940n
if idd_avg > 0
  let failed = failed + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

if failed > 0
  echo "error: $&failed clkgen measures failed"
else
  let gap_min_ns = gap_min*1e9
  let gap_max_ns = gap_max*1e9
  let lag_min_ns = lag_min*1e9
  let lag_max_ns = lag_max*1e9
  let edge_max_ns = edge_max*1e9
  let sample_lead_ns = lead_min*1e9
  let skew_max_ns = skew_max*1e9
  let clear_min_ns = clear_min*1e9
  let idd_ua = -idd_avg*1e6
  echo "gap_min_ns = $&gap_min_ns"
  echo "gap_max_ns = $&gap_max_ns"
  echo "lag_min_ns = $&lag_min_ns"
  echo "lag_max_ns = $&lag_max_ns"
  echo "edge_max_ns = $&edge_max_ns"
  echo "sample_lead_ns = $&sample_lead_ns"
  echo "skew_max_ns = $&skew_max_ns"
  echo "clear_min_ns = $&clear_min_ns"
  echo "idd_ua = $&idd_ua"
  echo "run_low_ok = $&run_low_ok"
end
.endc

.end
