tgate on-resistance and gate capacitance
* ============================================================================
* tgate.sp  on-resistance sweep and gate load
* ============================================================================

.param vtest = 1m
.csparam vtest = {vtest}
.csparam supply = {vdd}

vsupply vdd 0 {vdd}
von     on  0 {vdd}
vonb    onb 0 0

* ron sweep
vsignal a 0 0.9
vtest   a b {vtest}
xdut    a b on onb vdd 0 tgate

* gate load of each phase input, each with its channel fully formed
vlow    low   0 0.3
vhigh   high  0 1.5
vphase  gate  0 pulse(0 {vdd} 1n 1n 1n 20n 50n)
vphaseb gateb 0 pulse({vdd} 0 1n 1n 1n 20n 50n)
vhold   hold  0 {vdd}
vholdb  holdb 0 0
xloadn  low  low  gate hold  vdd 0 tgate
xloadp  high high holdb gateb vdd 0 tgate

.control
set num_threads=1

dc vsignal 0.3 1.5 5m
let ron = vtest/abs(i(vtest))
let ron_max = vecmax(ron)
let ron_min = vecmin(ron)
let sweep = v(a)
let index = 0
let at_max = -1
while index < length(ron)
  if ron[index] = ron_max
    let at_max = sweep[index]
  end
  let index = index + 1
end
echo "ron_max_ohm = $&ron_max"
echo "ron_max_at_v = $&at_max"
echo "ron_min_ohm = $&ron_min"

tran 10p 15n
let charge_on = 1
let charge_onb = -1
meas tran charge_on  integ i(vphase)  from=0.5n to=4n
meas tran charge_onb integ i(vphaseb) from=0.5n to=4n
if charge_on = 1 | charge_onb = -1
  echo "error: gate charge measure failed"
else
  compose charges values abs(charge_on) abs(charge_onb)
  let cgate = vecmax(charges)/supply*1e15
  echo "cgate_ff = $&cgate"
end
.endc

.end
