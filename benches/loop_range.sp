TIA loop gain broken at inn, 200 uA range
.include cells/bias.spice
.include cells/core.spice
.include cells/calsw.spice
.include cells/latch.spice
.include cells/range.spice

.param range_level = {vdd}
.include benches/loop_circuit.inc
.include benches/loop_body.inc
.end
