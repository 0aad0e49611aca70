[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.80
temp = 25

[[corner]]
name = "ss_100C_1v80"
process = "ss"
vdd = 1.8V
temp = 100
