[[corner]]
name = "typ_0p60V_25C"
process = "tt"
vdd = 0.60
temp = 25
