* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vgnd vss 0 0
xbias vdd vss ibp_bias ibz bias
vibp ibp_bias ibp 0

* REFERENCE
vref vref_src vss 0.75
rref vref_src inp 1k

* CODE, SET BY THE SEARCH BELOW
vcode0 code0 vss 0
vcode1 code1 vss 0
vcode2 code2 vss 0
vcode3 code3 vss 0
vcode4 code4 vss 0
vcode5 code5 vss 0
vcal cal vss 0

* FOLLOWER
* pd and inn are tied here, as in the follow phase with S_in closed.
xcore vdd vss inp pd pd out ibp ibz code0 code1 code2 code3 code4 code5 cal trima trimb core

* 200 UA RANGE
* In the 25 kOhm range the block stays in the circuit, because its leakage at 85 C reaches the first stage.
xrange vdd vss inp pd out trimb ibp range_sig range
vrange range_sig vss {range_level}
cout out vss 1p

.option method=gear reltol=1e-4
.csparam supply={vdd}

.control
op
let ibias_ua = i(vibp) * 1e6
echo "ibias_ua = $&ibias_ua"
set ibias = $&ibias_ua
if $ibias < 0.3
  echo "the reference is dead, so no figure is printed"
  quit 1
end

* SEARCH AT THE CORNER'S TEMPERATURE
* Steps 0 to 5 are the trials of a binary search, MSB first. A higher code lowers out, so a
* bit is kept while out stays above the reference. The search ends on the last code that
* leaves out above it, so steps 6 and 7 take that code and the next one up, and the nearer
* of the two to zero offset is held. Vectors die with each operating point's plot, so the
* state lives in shell variables. The code sources are altered, never the parameters, so
* the sample keeps its mismatch.
set code = 0
set bit = 32
set step = 0
while $step < 8
  if $step < 6
    let trial = $code + $bit
  else
    let trial = $code + $step - 6
  end
  if trial > 63
    let trial = 63
  end
  set trial = "$&trial"
  let weight = 1
  foreach source vcode0 vcode1 vcode2 vcode3 vcode4 vcode5
    let level = supply * (floor($trial / weight) % 2)
    alter $source dc = $&level
    let weight = weight * 2
  end
  op
  let offset = (v(out) - v(inp)) * 1e3
  if $step < 6
    if offset > 0
      set code = $trial
    end
    let half = $bit / 2
    set bit = "$&half"
  end
  if $step = 6
    set offset_low = "$&offset"
  end
  if $step = 7
    set offset_high = "$&offset"
    set code_high = $trial
  end
  let next = $step + 1
  set step = "$&next"
end

* NEAREST CODE
set offset_cal = $offset_low
if abs($offset_high) < abs($offset_low)
  set code = $code_high
  set offset_cal = $offset_high
end
let weight = 1
foreach source vcode0 vcode1 vcode2 vcode3 vcode4 vcode5
  let level = supply * (floor($code / weight) % 2)
  alter $source dc = $&level
  let weight = weight * 2
end

* SAME CODE, BOTH ENDS OF THE TEMPERATURE RANGE
option temp=-20
op
let offset = (v(out) - v(inp)) * 1e3
set offset_cold = "$&offset"
option temp=85
op
let offset_hot_mv = (v(out) - v(inp)) * 1e3

let offset_cold_mv = $offset_cold
let offset_cal_mv = $offset_cal
let change_cold = offset_cold_mv - offset_cal_mv
let change_hot = offset_hot_mv - offset_cal_mv
let offset_drift_mv = change_hot
if abs(change_cold) > abs(change_hot)
  let offset_drift_mv = change_cold
end
echo "code = $code"
echo "offset_cal_mv = $&offset_cal_mv"
echo "offset_cold_mv = $&offset_cold_mv"
echo "offset_hot_mv = $&offset_hot_mv"
echo "offset_drift_mv = $&offset_drift_mv"
.endc
