* thd bench of lpf_biquad: a 200 mV peak-to-peak sine at 0.2 fc, fc set to 1 and to 10 kHz, rendered by boxtune benches from {{ sizing_path }}
* output loaded with the datasheet's capacitance, tuning current from a PMOS mirror with its reference on vddr
{%- import "search.j2" as search with context %}

{{ search.netlist(" sin(%s 0 %s)" % (vcm, sines[0].hz)) }}

.control
set num_threads=1

{{ search.band_ends() }}
{%- for sine in sines %}

* {{ sine.periods }} periods at 0.2 fc with fc at the {{ sine.fc_khz }} kHz point, of which the last {{ 2 * sine.window }} and a quarter are written out
alter vlx dc = $lx_{{ sine.tag }}
alter @vin[sin] = [ {{ vcm }} {{ amplitude }} {{ sine.hz }} 0 0 0 ]
tran {{ sine.step }} {{ sine.stop }} {{ sine.start }} {{ sine.step }}
wrdata thd_{{ sine.tag }}.txt v(vout) v(xdut.n1)
fourier {{ sine.hz }} v(vout)
{%- endfor %}
.endc
.end
