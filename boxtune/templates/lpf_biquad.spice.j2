* lpf_biquad: Gm-C low-pass biquad, rendered by boxtune netlist from {{ sizing_path }}
{%- macro mim(name, top, bottom) -%}
{%- set dev = cell[name] -%}
{%- for k in range(dev.units) %}
x{{ name | lower }}_{{ k }} {{ top }} {{ bottom }} sky130_fd_pr__{{ dev.model }} w={{ dev.w }} l={{ dev.l }}
{%- endfor -%}
{%- endmacro %}

.subckt lpf_biquad vin vout ibias en vdd vss
xbias ibias en vbc vbn vdd vss lpf_bias

* OTA1 drives n1 from vin and vout, OTA2 drives vout from n1 and vout
xota1 vin vout n1 vbc vbn en vdd vss gm_ota
xota2 n1 vout vout vbc vbn en vdd vss gm_ota

* C1 = 2 C2 from equal units, top plates on the filter nodes
{{ mim("C1", "n1", "vss") }}
{{ mim("C2", "vout", "vss") }}
.ends lpf_biquad
