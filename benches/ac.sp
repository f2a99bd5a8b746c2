manpd transimpedance bandwidth
.include cells/manpd.spice
.include cells/bias.spice
.include cells/core.spice
.include cells/calsw.spice
.include cells/latch.spice
.include cells/range.spice

.param range_level = 0
.param iph_full = 20u
.include benches/ac_body.inc
.end
