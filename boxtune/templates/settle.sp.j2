* settle bench of lpf_biquad: the final value with en high, vout after en rises with fc set to 10 and to 1 kHz, the supply with en low, and vout after en falls, rendered by boxtune benches from {{ sizing_path }}
* output loaded with the datasheet's capacitance, tuning current from a PMOS mirror with its reference on vddr
{%- import "search.j2" as search with context %}

{{ search.netlist(enable="dc {vdd} pwl(0 {vdd} 1 {vdd})") }}

.control
set num_threads=1

{{ search.band_ends() }}

* the supply's level, from the source's own value
let level = @vdd[dc]
set level = "$&level"
{%- for point in settle.points %}

* the value to settle to: vout with en high at the {{ point.khz }} kHz point, from its own operating point. Under
* optran an operating point takes each source's value at time zero, so en is high there
let fc_khz = $fc_{{ point.tag }} / 1e3
print fc_khz
alter vlx dc = $lx_{{ point.tag }}
alter @ven[pwl] = [ 0 $level 1 $level ]
op
let {{ point.vfinal }} = v(vout)
print {{ point.vfinal }}

* en low from the start, raised at {{ settle.edge }} to the supply's level
alter @ven[pwl] = [ 0 0 {{ settle.edge }} 0 {{ settle.risen }} $level ]
tran {{ settle.step }} {{ settle.stop }} 0 {{ settle.step }}
wrdata {{ point.record }} v(vout)
{%- endfor %}
let {{ settle.start }} = {{ settle.edge }}
print {{ settle.start }}

* en low at the 10 kHz point: the block's supply current with the bench's source still on the pin. An operating
* point from the transient still carries the capacitor currents of its last step, so the figure is the second point
* of a DC sweep, which starts from the first
alter @ven[pwl] = [ 0 0 1 0 ]
let lead = $lx_10k - {{ settle.lead }}
let past = $lx_10k + {{ settle.lead / 4 }}
dc vlx $&lead $&past {{ settle.lead }}
let idd = -i(vdd) * 1e9
let idd_off_na = idd[1]
print idd_off_na

* en falls at the 10 kHz point: the transient starts from the en-high operating point, and the disabled block pulls
* vout to vss through MEOUT, whose gate the enable inverter drives
alter vlx dc = $lx_10k
alter @ven[pwl] = [ 0 $level {{ settle.fall.edge }} $level {{ settle.fall.fallen }} 0 ]
tran {{ settle.fall.step }} {{ settle.fall.stop }} 0 {{ settle.fall.step }}
wrdata {{ settle.fall.record }} v(vout)
let {{ settle.fall.start }} = {{ settle.fall.edge }}
print {{ settle.fall.start }}
.endc
.end
