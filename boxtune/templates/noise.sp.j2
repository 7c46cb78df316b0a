* noise bench of lpf_biquad: output noise from 10 Hz to 10 fc, fc set to 1 and to 10 kHz, rendered by boxtune benches from {{ sizing_path }}
* output loaded with the datasheet's capacitance, tuning current from a PMOS mirror with its reference on vddr
{%- import "search.j2" as search with context %}

{{ search.netlist() }}

.control
set num_threads=1

{{ search.band_ends() }}
{%- for band in bands %}

* output noise with fc at the {{ band.fc_khz }} kHz point
alter vlx dc = $lx_{{ band.tag }}
noise v(vout) vin dec {{ noise_per_decade }} {{ band.start }} {{ band.stop }}{{ " 1" if contributions }}
{%- if contributions %}
write noise_{{ band.tag }}.raw all
{%- endif %}
let out_uvrms = onoise_total * 1e6
print out_uvrms
{%- endfor %}
.endc
.end
