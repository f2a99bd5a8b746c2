.include benches/normal_mode.inc

iph cathode pd dc 0 ac 1

* KLU breaks .noise, so the sparse solver is set explicitly.
.option sparse

.control
op
let ibias_ua = (@n.xdut.xbias.xmza.nsg13_lv_pmos[ids] + @n.xdut.xbias.xmzb.nsg13_lv_pmos[ids]) * 1e6
echo "ibias_ua = $&ibias_ua"
set ibias = $&ibias_ua

* A decade sweep stops at its last point below 150 kHz (141 kHz at 20 a decade), so the band is
* swept in 100 Hz steps to end on 150 kHz exactly.
noise v(out) iph lin 1491 1k 150k 1
setplot noise2
let in_rms_na = inoise_total * 1e9
* Every device total goes to a file, from which the post script takes the shares.
print all > noise_totals.txt

* FIGURES, ONLY WITH A LIVE REFERENCE
if $ibias > 0.3
  echo "in_rms_na = $&in_rms_na"
else
  echo "the reference is dead, so no figure is printed"
end
.endc
