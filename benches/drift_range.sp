Offset drift with the trim code held, 200 uA range
.include cells/bias.spice
.include cells/core.spice
.include cells/range.spice

.param range_level = {vdd}
.include benches/drift_body.inc
.end
