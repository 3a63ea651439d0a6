# Limits of the drawn buffer in the datasheet generator's test case, typed in
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 3.0
temp = -40

[[corner]]
name = "fast"
process = "ff"
vdd = 3.6
temp = 125

[[spec]]
name = "buffer_pm_drawn"
figure = "buffer_loop.pm_deg"
min = 60
unit = "deg"
about = "Buffer phase margin, extracted buffer"
