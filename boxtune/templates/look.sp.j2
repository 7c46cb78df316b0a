* look bench of lpf_biquad: cut-off and gain at both ends of the tuning range, rendered by boxtune benches from {{ sizing_path }}
* output loaded with the datasheet's capacitance, tuning current from a PMOS mirror with its reference on vddr

vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
ven en 0 {vdd}
vin vin 0 dc {{ vcm }} ac 1
cload vout 0 {{ load_pf }}p

iref ref 0 dc {{ ends[0][1] }}
xmpr ref ref vddr vddr sky130_fd_pr__pfet_01v8_lvt w={{ source.w }} l={{ source.l }}
xmpo ibs ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ source.w }} l={{ source.l }}
vib ibs ibias 0

xdut vin vout ibias en vdd 0 lpf_biquad

.control
set num_threads=1

* gmin and source stepping end at ss_cold in a state with every conveyor off and vout at 0.5 V, which a
* start from en low never reaches, so the operating point is taken from a transient at full supply
optran 0 0 0 5u 20m 0
{%- for end, current in ends %}

* {{ end }} end of the tuning range
alter iref dc = {{ current }}
op
let ibias_{{ end }}_na = i(vib) * 1e9
let idd_{{ end }}_ua = -i(vdd) * 1e6
let offset_{{ end }}_mv = (v(vout) - v(vin)) * 1e3
print ibias_{{ end }}_na idd_{{ end }}_ua offset_{{ end }}_mv
ac dec {{ per_decade }} {{ start_hz }} {{ stop_hz }}
let gain = vdb(vout)
meas ac gain_{{ end }}_db find gain at={{ gain_hz }}
let corner = gain_{{ end }}_db - 3
meas ac fc_{{ end }}_hz when gain=$&corner fall=1
let fc_{{ end }}_khz = fc_{{ end }}_hz / 1e3
print fc_{{ end }}_khz
{%- endfor %}
.endc
.end
