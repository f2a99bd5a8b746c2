Trim DAC transfer in the follower, 200 uA range
.include cells/bias.spice
.include cells/core.spice
.include cells/range.spice

.param range_level = {vdd}
.include benches/dac_body.inc
.end
