* SUPPLY RAMP, 10 US
.param supply_ramp = 10u
vsupply vdd 0 pwl(0 0 {supply_ramp} {vdd})

.include benches/channel_sources.inc

* LOGIC HELD IN RESET
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 pwl(0 0 10u {vdd})
vcal cal 0 pwl(0 0 10u {vdd})
vfollow follow 0 pwl(0 0 10u {vdd})
vshort short 0 0
vstrobe strobe 0 0
vrange range 0 pwl(0 0 10u {range_level})

xdut vdd 0 vref pd out code0 code1 code2 code3 code4 code5 cal follow short strobe cmp range manpd

.option method=gear reltol=1e-4

.control
save out vsupply#branch @n.xdut.xbias.xmza.nsg13_lv_pmos[ids] @n.xdut.xbias.xmzb.nsg13_lv_pmos[ids]
tran 20n 80u 0 50n
meas tran idd avg vsupply#branch from=70u to=80u
let ibias_vec = @n.xdut.xbias.xmza.nsg13_lv_pmos[ids] + @n.xdut.xbias.xmzb.nsg13_lv_pmos[ids]
meas tran ibias avg ibias_vec from=70u to=80u
let idd_ua = -idd * 1e6
let ibias_ua = ibias * 1e6
let out_v = v(out)[length(v(out)) - 1]
echo "ibias_ua = $&ibias_ua"
echo "out_v = $&out_v"

* FIGURES, ONLY WITH A LIVE REFERENCE
if ibias_ua > 0.3
  echo "idd_ua = $&idd_ua"
else
  echo "the reference is dead, so no figure is printed"
end
.endc
