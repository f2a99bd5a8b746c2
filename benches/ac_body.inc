.include benches/normal_mode.inc

iph cathode pd dc 0 ac 1

* In the 200 uA range at skew the separate fingers of the extracted core left the operating point
* without a solution, through gmin and source stepping alike. A terabohm on every node carries it
* through and moves no figure that the bench prints.
.option rshunt=1e12
.csparam full_scale = {iph_full}

.control
save out @n.xdut.xbias.xmza.nsg13_lv_pmos[ids] @n.xdut.xbias.xmzb.nsg13_lv_pmos[ids]

* ZERO AND FULL-SCALE PHOTOCURRENT
* The second stage's operating point moves with the photocurrent, so the response is taken at
* both ends and the worse of each figure is held.
foreach level 0 1
  let iph_dc = $level * full_scale
  alter @iph[dc] = iph_dc
  op
  let ibias_ua = (@n.xdut.xbias.xmza.nsg13_lv_pmos[ids] + @n.xdut.xbias.xmzb.nsg13_lv_pmos[ids]) * 1e6
  set ibias_$level = "$&ibias_ua"

  ac dec 40 100 100meg
  let zt = db(v(out))
  let zt_low = zt[0]
  let peak = vecmax(zt)
  let peaking_db = peak - zt_low
  let corner_level = zt_low - 3
  meas ac f3db when zt = corner_level fall = 1
  let bw_khz = f3db / 1e3
  let zt_low_kohm = mag(v(out)[0]) / 1e3
  set bw_$level = "$&bw_khz"
  set peaking_$level = "$&peaking_db"
  set zt_$level = "$&zt_low_kohm"
end

let ibias_ua = min($ibias_0, $ibias_1)
let bw_khz = min($bw_0, $bw_1)
let peaking_db = max($peaking_0, $peaking_1)

* FIGURES, ONLY WITH A LIVE REFERENCE
echo "ibias_ua = $&ibias_ua"
if ibias_ua > 0.3
  echo "bw_khz = $&bw_khz"
  echo "peaking_db = $&peaking_db"
  echo "bw_zero_khz = $bw_0"
  echo "bw_full_khz = $bw_1"
  echo "peaking_zero_db = $peaking_0"
  echo "peaking_full_db = $peaking_1"
  echo "zt_low_kohm = $zt_0"
  echo "zt_full_kohm = $zt_1"
else
  echo "the reference is dead, so no figure is printed"
end
.endc
