[study]
name = "case"
trials = 2
seed = 1
storage = "journal.log"
corners = ["tt"]
delays_ns = [0]
growth_corner = "tt"
limits = "signoff/ramp.limits.toml"

[targets]
amplitude_mv = 6.7
centred_mv = 3.0
growth_mv = 45
charge_step_mv = 3
growth_ratio = [0.8, 1.2]
startup_us = 20
supply_ua = 45

[[parameter]]
key = "comparator.tail_units"
low = 3
high = 2
step = 1
