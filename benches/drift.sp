Offset drift with the trim code held
.include cells/bias.spice
.include cells/core.spice
.include cells/range.spice

.param range_level = 0
.include benches/drift_body.inc
.end
