# the tune rows of lpf_biquad with tuning_high raised to 15 kHz, so that the run's figures miss it, and a thd row
# that the run leaves out
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.40
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.33
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.47
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "tuning_low"
figure = "tune.fc_lo_khz"
max = 1.0
unit = "kHz"

[[spec]]
name = "tuning_high"
figure = "tune.fc_hi_khz"
min = 15.0
unit = "kHz"

[[spec]]
name = "tuning_linearity"
figure = "tune.linearity_pct"
max = 10.0
unit = "%"
samples = 3

[[spec]]
name = "tuning_linearity_corners"
figure = "tune.linearity_pct"
max = 10.0
unit = "%"

[[spec]]
name = "dc_gain"
figure = "tune.gain_db"
min = -0.5
max = 0.5
unit = "dB"

[[spec]]
name = "thd"
figure = "thd.thd_pct"
max = 1.0
unit = "%"

[[spec]]
name = "notch_depth"
figure = "tune.notch_db"
min = 40.0
unit = "dB"
stretch = true
