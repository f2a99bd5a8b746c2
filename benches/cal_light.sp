manpd power-up calibration with light until done
.include cells/manpd.spice
.include cells/bias.spice
.include cells/core.spice
.include cells/calsw.spice
.include cells/latch.spice
.include cells/range.spice

.param range_level = 0
.include benches/cal_body.inc

* LIGHT UNTIL DONE
* The photocurrent is on from the operating point and falls with a 100 ns edge at 396 us, which
* is 4.5 us after done (391.5 us) and 7 us before the offset is averaged from 403 us.
ilight cathode pd pwl(0 {light} 396u {light} 396.1u 0)
.end
