* gm bench of gm_ota with the bias cell that feeds it, rendered by boxtune benches from {{ sizing_path }}
* output held at the input common mode, tuning current from a PMOS mirror with its reference on vddr

vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
ven en 0 {vdd}
vcm cm 0 {{ vcm }}
vinn inn cm 0
vinp inp cm dc 0 ac 1 pulse(0 {{ step_mv }}m {{ step_at_us }}u 10n 10n 1 2)
vout out cm 0

iref ref 0 dc {{ points[0] }}
xmpr ref ref vddr vddr sky130_fd_pr__pfet_01v8_lvt w={{ source.w }} l={{ source.l }}
xmpo ibs ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ source.w }} l={{ source.l }}
vib ibs ib 0

xbias ib en vbc vbn vdd 0 lpf_bias
xdut inp inn out vbc vbn en vdd 0 gm_ota

.control
set num_threads=1
set filetype=ascii

* transconductance at each tuning point
{%- for current in points %}
alter iref dc = {{ current }}
op
let ibias_na = i(vib) * 1e9
let vsr_mv = (v(xdut.s) - v(xdut.r)) * 1e3
let vsd1_mv = (v(xdut.s) - v(xdut.d1)) * 1e3
let vsd2_mv = (v(xdut.s) - v(xdut.d2)) * 1e3
print ibias_na vsr_mv vsd1_mv vsd2_mv
ac lin 1 {{ ac_hz }} {{ ac_hz }}
let gm_ns = mag(i(vout)) * 1e9
print gm_ns
{%- endfor %}

* dc output current and Gm at the 1 kHz point of the typical corner
alter iref dc = {{ offset_point }}
op
let iout_1khz_na = i(vout) * 1e9
print iout_1khz_na
ac lin 1 {{ ac_hz }} {{ ac_hz }}
let gm_1khz_ns = real(i(vout)) * 1e9
print gm_1khz_ns

* small input step at both ends of the range
{%- for end, current, stop_us, rise_us in steps %}
alter iref dc = {{ current }}
alter @vinp[pulse] = [ 0 {{ step_mv }}m {{ step_at_us }}u {{ rise_us }}u {{ rise_us }}u 1 2 ]
tran {{ "%g" | format(stop_us / 10000) }}u {{ stop_us }}u
let vsd1 = v(xdut.s) - v(xdut.d1)
let vsd2 = v(xdut.s) - v(xdut.d2)
wrdata step_{{ end }}.txt vsd1 vsd2
{%- endfor %}
.endc
.end
