.include benches/normal_mode.inc

iph cathode pd dc 0 ac 1

.control
save out @n.xdut.xbias.xmza.nsg13_lv_pmos[ids] @n.xdut.xbias.xmzb.nsg13_lv_pmos[ids]
op
let ibias_ua = (@n.xdut.xbias.xmza.nsg13_lv_pmos[ids] + @n.xdut.xbias.xmzb.nsg13_lv_pmos[ids]) * 1e6
echo "ibias_ua = $&ibias_ua"
set ibias = $&ibias_ua

ac dec 40 100 100meg
let zt = db(v(out))
let zt_low = zt[0]
let peak = vecmax(zt)
let peaking_db = peak - zt_low
let corner_level = zt_low - 3
meas ac f3db when zt = corner_level fall = 1
let bw_khz = f3db / 1e3
let zt_low_kohm = mag(v(out)[0]) / 1e3

* FIGURES, ONLY WITH A LIVE REFERENCE
if $ibias > 0.3
  echo "bw_khz = $&bw_khz"
  echo "peaking_db = $&peaking_db"
  echo "zt_low_kohm = $&zt_low_kohm"
else
  echo "the reference is dead, so no figure is printed"
end
.endc
