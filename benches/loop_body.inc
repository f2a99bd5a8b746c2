.option method=gear reltol=1e-4
.control
op
let ibias_ua = i(vibp) * 1e6
echo "ibias_ua = $&ibias_ua"

ac dec 50 1k 100meg
let gain = -v(inn_return) / v(inn)
let gain_db = db(gain)
let phase_deg = 180 / pi * cph(gain)
meas ac gbw_hz when gain_db=0
meas ac phase_at_gbw find phase_deg at=gbw_hz
let pm_deg = 180 + phase_at_gbw
let gbw_khz = gbw_hz / 1e3

echo "pm_deg = $&pm_deg"
echo "gbw_khz = $&gbw_khz"
.endc
