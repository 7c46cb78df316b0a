* lpf_bias: tuning current into stacked diodes, shared by both transconductors, rendered by boxtune netlist from {{ sizing_path }}
{%- macro mos(name, d, g, s, b) -%}
{%- set dev = cell[name] -%}
{%- for k in range(dev.units) %}
x{{ name | lower }}_{{ k }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ dev.model }} w={{ dev.w }} l={{ dev.l }} nf=1
{%- endfor -%}
{%- endmacro %}

.subckt lpf_bias ibias en vbn vdd vss

* diode of the mirrors and, on top, the gate of their cascodes
{{ mos("MNDK", "ibias", "ibias", "vbn", "vss") }}
{{ mos("MND", "vbn", "vbn", "vss", "vss") }}

* enable low: ibias to vss, mirror gates to vss
{{ mos("MIP", "enb", "en", "vdd", "vdd") }}
{{ mos("MIN", "enb", "en", "vss", "vss") }}
{{ mos("MEN", "ibias", "enb", "vss", "vss") }}
{{ mos("MEB", "vbn", "enb", "vss", "vss") }}
.ends lpf_bias
