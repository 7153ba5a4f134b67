# BINDING ROWS
[[spec]]
name = "peak"
figure = "settle.peak_v"
min = 1.19
max = 1.21
unit = "V"

[[spec]]
name = "valley"
figure = "settle.valley_v"
min = 0.89
max = 0.91
unit = "V"

[[spec]]
name = "peak_delayed"
figure = "settle.peak_v"
min = 1.19
max = 1.21
unit = "V"

[[spec]]
name = "valley_delayed"
figure = "settle.valley_v"
min = 0.89
max = 0.91
unit = "V"

[[spec]]
name = "supply_current"
figure = "settle.supply_ua"
max = 45
unit = "uA"

[[spec]]
name = "mismatch_yield"
figure = "settle.in_window"
min = 0.9
statistic = "mean"
samples = 40

[[spec]]
name = "delay_sensitivity"
figure = "conventional.growth_mv"
min = 40
unit = "mV"

[[spec]]
name = "delay_mechanism"
figure = "conventional.growth_ratio"
min = 0.8
max = 1.2

[[spec]]
name = "step_mv"
figure = "settle.step_mv"
max = 5
unit = "mV"

[[spec]]
name = "step"
figure = "settle.step_mv"
max = 3
unit = "mV"

[[spec]]
name = "charge_step"
figure = "settle.charge_step_mv"
max = 3
unit = "mV"

# STRETCH ROWS
[[spec]]
name = "frequency"
figure = "settle.freq_mhz"
min = 8
max = 12
unit = "MHz"
stretch = true

[[spec]]
name = "startup"
figure = "settle.startup_us"
max = 20
unit = "us"
stretch = true

[[spec]]
name = "area"
figure = "ramp.area_um2"
max = 10000
unit = "um2"
stretch = true
