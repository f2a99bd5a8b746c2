include = "tests/cases/datasheet/channel.limits.toml"

[[cell]]
name = "core"
layout = "build/gds/core.gds"

[[bench]]
name = "cal"
command = "true"
cell = ["bias", "core", "latch"]

[[bench]]
name = "loop"
command = "true"
cell = "bias"

[[spec]]
name = "step"
figure = "cal.step_error_lsb"
max = 0.5
unit = "LSB"
about = "worst step of the trim DAC"
samples = 2
