kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = -20

[[spec]]
name = "offset"
figure = "cal.offset_after_mv"
min = -1.0
max = 1.0
unit = "mV"
about = "offset after calibration"
samples = 2

[[spec]]
name = "margin"
figure = "loop.pm_deg"
min = 60
unit = "deg"
about = "phase margin at zero and full-scale photocurrent"
at = {iph = ["0", "20u"]}

[[spec]]
name = "agreement"
figure = "model.dc_error_pct"
max = 0.5
unit = "%"
about = "model against transistors"
