# Limits of the datasheet generator's test case, typed in
kind = "models"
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
name = "kick_error"
figure = "kick.kick_error_mv"
max = 1.0
unit = "mV"
about = "Output error after each kick"

[[spec]]
name = "vout_corners"
figure = "kick.vout_v"
min = 1.164
max = 1.236
unit = "V"
about = "Output level before the kicks"

[[spec]]
name = "supply_current"
figure = "kick.iavdd_ua"
max = 80
unit = "uA"
about = "Average AVDD current with kicks running"
corners = ["typical"]
reason = "typical only"

[[spec]]
name = "slew_rate"
figure = "slew.slew_v_per_us"
min = 10
unit = "V/us"
about = "Output slew rate"
corners = ["slow"]
reason = "slow only"

[[spec]]
name = "tc"
figure = "tc_trim.tc_ppm_per_c"
max = 60
unit = "ppm/C"
about = "Box temperature coefficient"
at = {vdd = [3.0, 3.3, 3.6]}

[[spec]]
name = "tc_mismatch"
figure = "tc_trim.tc_ppm_per_c"
max = 60
unit = "ppm/C"
about = "Box temperature coefficient over mismatch"
samples = 30
statistic = "3sigma"

[[spec]]
name = "model_settling"
figure = "model.settle_error_pct"
max = 20
unit = "%"
about = "Model settling time against the transistors"
corners = ["typical"]
reason = "typical only"

[[spec]]
name = "model_inl"
figure = "model.inl_lsb"
max = 0.25
unit = "LSB"
about = "INL from reference droop, predicted by the model"
corners = ["typical"]
reason = "typical only"
stretch = true

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
unit = "count"
about = "Failed checks of the controller bench"
corners = ["typical"]
reason = "no analog corner"
