[design]
name = "wurx_lpf"
kit = "sky130"

[gm_ota.M1]
model = "pfet_01v8_lvt"
w = 1.0
l = 4.0
units = 2

[gm_ota.M2
model = "pfet_01v8_lvt"
w = 1.0
