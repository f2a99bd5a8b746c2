Offset with the trim code held across a range change
.include cells/bias.spice
.include cells/core.spice
.include cells/range.spice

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

* RANGE, SET BY THE SEARCH BELOW
xrange vdd vss inp pd out trimb ibp range_sig range
vrange range_sig vss 0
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

* SEARCH IN ONE RANGE, READ IN THE OTHER
* The search is the drift bench's: six trials MSB first, then the last code that leaves out
* above the reference and the next one up, and the nearer of the two to zero offset is held.
* The first pass searches in the 25 kOhm range and reads in the 200 uA range (up), the second
* the reverse (down). The code and range sources are altered, never the parameters, so the
* sample keeps its mismatch. Vectors die with each operating point's plot, so the state lives
* in shell variables.
foreach level_search 0 1
  let level = supply * $level_search
  alter vrange dc = $&level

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

  * SAME CODE, OTHER RANGE
  let level = supply * (1 - $level_search)
  alter vrange dc = $&level
  op
  let offset = (v(out) - v(inp)) * 1e3
  if $level_search = 0
    set code_up = $code
    set offset_cal_up = $offset_cal
    set offset_held_up = "$&offset"
  else
    set code_down = $code
    set offset_cal_down = $offset_cal
    set offset_held_down = "$&offset"
  end
end

let offset_cal_up_mv = $offset_cal_up
let offset_held_up_mv = $offset_held_up
let offset_cal_down_mv = $offset_cal_down
let offset_held_down_mv = $offset_held_down
let change_up_mv = offset_held_up_mv - offset_cal_up_mv
let change_down_mv = offset_held_down_mv - offset_cal_down_mv
let offset_held_mv = offset_held_up_mv
if abs(offset_held_down_mv) > abs(offset_held_up_mv)
  let offset_held_mv = offset_held_down_mv
end
echo "code_up = $code_up"
echo "offset_cal_up_mv = $&offset_cal_up_mv"
echo "offset_held_up_mv = $&offset_held_up_mv"
echo "change_up_mv = $&change_up_mv"
echo "code_down = $code_down"
echo "offset_cal_down_mv = $&offset_cal_down_mv"
echo "offset_held_down_mv = $&offset_held_down_mv"
echo "change_down_mv = $&change_down_mv"
echo "offset_held_mv = $&offset_held_mv"
.endc
.end
