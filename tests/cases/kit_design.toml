# design with only its [kit] block, for the checks of design files
[kit]
kit = "sky130"
processes = ["tt", "ss", "ff", "sf", "fs"]
temps = [-40, 27, 85]

[[kit.mos]]
device = "pfet_01v8_lvt"
w = 2.0
lengths = [0.5, 1.0, 2.0, 4.0, 8.0]

[[kit.mos]]
device = "nfet_01v8_lvt"
w = 1.0
lengths = [0.5, 1.0, 2.0, 4.0, 8.0]

[kit.res]
device = "res_high_po_0p35"

[kit.cap]
device = "cap_mim_m3_1"
