* dc bench of envdet: out less the filter's input common mode, and the supply current, with en high and no carrier, rendered by boxtune benches from {{ sizing_path }}
* out is loaded with the gates of the filter's input pair, ied comes from an ideal source on vdd

vdd vdd 0 {vdd}
ven en 0 {vdd}
vrf rf 0 0
iied vdd ied dc {{ ied }}
{{ load }}
xdut rf out ied en vdd 0 envdet

.control
set num_threads=1
op
let level_mv = (v(out) - {{ vcm }}) * 1e3
let idd_ua = -i(vdd) * 1e6
print level_mv idd_ua
.endc
.end
