* power-up bench of lpf_biquad: vout after the supply ramps from 0 with en tied high, in {{ powerup.ramps | map(attribute="time") | join(" and in ") }}, fc set to 10 kHz, rendered by boxtune benches from {{ sizing_path }}
* output loaded with the datasheet's capacitance, tuning current from a PMOS mirror with its reference on vddr
{%- import "search.j2" as search with context %}

{{ search.netlist(enable="dc {vdd} pwl(0 {vdd} 1 {vdd})", supply="dc {vdd} pwl(0 {vdd} 1 {vdd})") }}

.control
set num_threads=1

{{ search.band_ends() }}

* the value to settle to: vout at the {{ powerup.khz }} kHz point with the supply at its level, from its own operating point
let fc_khz = $fc_{{ powerup.khz }}k / 1e3
print fc_khz
alter vlx dc = $lx_{{ powerup.khz }}k
op
let {{ powerup.vfinal }} = v(vout)
print {{ powerup.vfinal }}
let level = @vdd[dc]
set level = "$&level"
{%- for ramp in powerup.ramps %}

* the supply and en rise together from 0 to the level in {{ ramp.time }}, and the run goes on {{ powerup.after }} beyond
alter @vdd[pwl] = [ 0 0 {{ ramp.time }} $level ]
alter @ven[pwl] = [ 0 0 {{ ramp.time }} $level ]
tran {{ ramp.step }} {{ ramp.stop }} 0 {{ ramp.step }}
let {{ ramp.start }} = {{ ramp.time }}
print {{ ramp.start }}
wrdata {{ ramp.record }} v(vout)
{%- endfor %}
.endc
.end
