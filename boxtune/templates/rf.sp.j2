* rf bench of envdet: input impedance at the carrier, envelope bandwidth, and out for a {{ a_small_mv }} mV and a {{ a_large_mv }} mV carrier at {{ carrier_mhz }} MHz, rendered by boxtune benches from {{ sizing_path }}
* out is loaded with the gates of the filter's input pair; the large carrier adds in phase, as it starts a whole number of periods after the small one

vdd vdd 0 {vdd}
ven en 0 {vdd}
vsmall rf mid dc 0 ac 1 sin(0 {{ a_small }} {{ carrier }} {{ t_small }})
vlarge mid 0 dc 0 sin(0 {{ a_rest }} {{ carrier }} {{ t_large }})
iied vdd ied dc {{ ied }}
iprobe 0 xdut.sd dc 0 ac 0
{{ load }}
xdut rf out ied en vdd 0 envdet

.control
set num_threads=1
set filetype=ascii

* input impedance at the carrier, as a resistance in series with a capacitance
ac lin 1 {{ carrier }} {{ carrier }}
let zin = v(rf) / (-i(vsmall))
let zin_re_ohm = real(zin)
let zin_c_ff = -1e15 / (2 * pi * {{ carrier }} * imag(zin))
print zin_re_ohm zin_c_ff

* envelope bandwidth: the linear path from the detector's source to out
alter @vsmall[acmag] = 0
alter @iprobe[acmag] = 1n
ac dec {{ per_decade }} {{ ac_start }} {{ ac_stop }}
let gain = mag(v(out))
meas ac mid find gain at={{ mid_hz }}
let edge = mid / sqrt(2)
meas ac corner_hz when gain=edge fall=last
let bandwidth_khz = corner_hz / 1e3
print bandwidth_khz

* carriers from the en-high operating point
let period = {{ period }}
let t_small = {{ t_small }}
let t_large = {{ t_large }}
let t_stop = {{ t_stop }}
let a_small = {{ a_small }}
let a_large = {{ a_large }}
print period t_small t_large t_stop a_small a_large
tran {{ step }} {{ t_stop }} 0 {{ step }}
wrdata rf.txt v(out)
.endc
.end
