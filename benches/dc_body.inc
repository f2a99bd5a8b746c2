.include benches/normal_mode.inc

iph cathode pd 0
.option method=gear reltol=1e-4

.control
save out pd range @n.xdut.xbias.xmza.nsg13_lv_pmos[ids] @n.xdut.xbias.xmzb.nsg13_lv_pmos[ids]
op
let ibias_ua = (@n.xdut.xbias.xmza.nsg13_lv_pmos[ids] + @n.xdut.xbias.xmzb.nsg13_lv_pmos[ids]) * 1e6
echo "ibias_ua = $&ibias_ua"
set ibias = $&ibias_ua

* FULL SCALE OF THE RANGE
let range_on = v(range)
if range_on > 0.6
  dc iph 5u 200u 2.5u
else
  dc iph 0.5u 20u 0.25u
end
let x = "i-sweep"
let y = v(out)

* LEAST-SQUARES LINE
let xm = mean(x)
let ym = mean(y)
let slope = mean((x - xm) * (y - ym)) / mean((x - xm) * (x - xm))
let fit = ym + slope * (x - xm)
let swing = abs(y[length(y) - 1] - y[0])
let deviation = vecmax(abs(y - fit))

let gain_kohm = -slope / 1e3
let nonlinearity_pct = deviation / swing * 100
let out_fs_v = y[length(y) - 1]

* FIGURES, ONLY WITH A LIVE REFERENCE
if $ibias > 0.3
  echo "gain_kohm = $&gain_kohm"
  echo "nonlinearity_pct = $&nonlinearity_pct"
  echo "out_fs_v = $&out_fs_v"
else
  echo "the reference is dead, so no figure is printed"
end
.endc
