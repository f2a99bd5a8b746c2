manpd reference start-up
.include cells/bias.spice
.include cells/core.spice
.include cells/range.spice

* SUPPLY
* The dc value serves the operating point and the sweeps, the ramp serves the transient.
vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* REFERENCE INTO THE CORE
* ibp and ibz feed the core's own diodes, with the gates of the tail, the sink, the DAC units and
* the range's boost mirror on them, as in the channel. The OTA runs as a follower of the bench
* reference, as after calibration.
xbias vdd 0 ibp ibz bias
xcore vdd 0 inp pd pd out ibp ibz 0 0 0 0 0 vdd 0 trima trimb core
xrange vdd 0 inp pd out trimb ibp 0 range
vref_source vref_in 0 0.75
rref vref_in inp 1k
xw_ibp ibp 0 cparasitic c=10f
xw_ibz ibz 0 cparasitic c=10f
cload out 0 1p

* ZERO-CURRENT STATE
.nodeset v(xbias.pg)={vdd} v(xbias.pc)={vdd} v(xbias.ng)=0 v(xbias.d1)=0 v(xbias.ns)=0 v(ibp)=0 v(ibz)=0

.option method=gear reltol=1e-4 noinit
.csparam vdd_final={vdd}
.csparam ramp_time={ramp}

.control
save v(vdd) @n.xbias.xmza.nsg13_lv_pmos[ids] @n.xbias.xmzb.nsg13_lv_pmos[ids]

* OPERATING POINT FROM THE ZERO STATE
op
let ibias_op_ua = (@n.xbias.xmza.nsg13_lv_pmos[ids] + @n.xbias.xmzb.nsg13_lv_pmos[ids]) * 1e6
echo "ibias_op_ua = $&ibias_op_ua"

* SUPPLY RAMP
* tmax stays at 0.1 us on both ramps, so settle_us resolves to 0.1 us.
let tstop = ramp_time + 50e-6
tran 0.1u $&tstop 0 0.1u
let iz = @n.xbias.xmza.nsg13_lv_pmos[ids] + @n.xbias.xmzb.nsg13_lv_pmos[ids]
let ifinal = iz[length(iz) - 1]
let vdd90 = 0.9 * vdd_final
meas tran t90 when v(vdd) = vdd90 rise=1
let outside = abs(iz - ifinal) gt 0.05 * ifinal
let tlast = vecmax(time * outside)
let settle_us = (tlast - t90) * 1e6
if settle_us < 0
  let settle_us = 0
end
echo "settle_us = $&settle_us"

* DC SWEEPS OF THE SUPPLY
dc vsupply 0 $&vdd_final 0.01
let iz = (@n.xbias.xmza.nsg13_lv_pmos[ids] + @n.xbias.xmzb.nsg13_lv_pmos[ids]) * 1e6
let ibias_ua = iz[length(iz) - 1]
let inrange = v(vdd) ge 1.0
let ibias_up_min_ua = vecmin(iz * inrange + 1e3 * (1 - inrange))
echo "ibias_ua = $&ibias_ua"
echo "ibias_up_min_ua = $&ibias_up_min_ua"

dc vsupply $&vdd_final 0 -0.01
let iz = (@n.xbias.xmza.nsg13_lv_pmos[ids] + @n.xbias.xmzb.nsg13_lv_pmos[ids]) * 1e6
let inrange = v(vdd) ge 1.0
let ibias_down_min_ua = vecmin(iz * inrange + 1e3 * (1 - inrange))
echo "ibias_down_min_ua = $&ibias_down_min_ua"
.endc
.end
