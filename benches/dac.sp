Trim DAC transfer in the follower
.include cells/bias.spice
.include cells/core.spice
.include cells/range.spice

.param range_level = 0
.include benches/dac_body.inc
.end
