manpd transimpedance bandwidth, 200 uA range
.include cells/manpd.spice
.include cells/bias.spice
.include cells/core.spice
.include cells/calsw.spice
.include cells/latch.spice
.include cells/range.spice

.param range_level = {vdd}
.param iph_full = 200u
.include benches/ac_body.inc
.end
