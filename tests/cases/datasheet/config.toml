[[spec]]
name = "lock"
figure = "loop.lock_error_ps"
max = 100
unit = "ps"
about = "Largest phase error over the last 20 reference cycles"

[[spec]]
name = "start"
figure = "loop.initial_error_ps"
min = 500
unit = "ps"
about = "Phase error at the start of the settling run"

[[spec]]
name = "threshold"
figure = "lockwin.threshold_up_ps"
min = 500
max = 2500
unit = "ps"
about = "Least lead of up over dn that sets the phase-window latch"

[[spec]]
name = "offset_supply"
figure = "pump.offset_sens_fs_mv"
min = -25
max = 25
unit = "fs/mV"
about = "Shift of the null offset per mV of vdd18"

[[spec]]
name = "setup_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
about = "Worst setup slack"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 36
unit = "mW"
about = "Power from the 1.8 V rail in lock"
