[[corner]]
name = "typ_0p60V_25C"
process = "tt"
vdd = 0.60
temp = 25
params = {vddh = 1.20}

[[corner]]
name = "slow_0p54V_m40C"
process = "ss"
vdd = 0.54
temp = -40
params = {vddh = "high"}
