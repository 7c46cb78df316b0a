* lpf_bias: tuning current into stacked diodes, shared by both transconductors, rendered by boxtune netlist from {{ sizing_path }}
{%- macro mos(name, d, g, s, b) -%}
{%- set dev = cell[name] -%}
{%- for k in range(dev.units) %}
x{{ name | lower }}_{{ k }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ dev.model }} w={{ dev.w }} l={{ dev.l }} nf=1
{%- endfor -%}
{%- endmacro %}

.subckt lpf_bias ibias en vbc vbn vdd vss

* diode of the mirrors and, on top, the gate of their cascodes
{{ mos("MNDK", "vbc", "vbc", "vbn", "vss") }}
{{ mos("MND", "vbn", "vbn", "vss", "vss") }}

* the pin reaches the diodes through MES, which opens while en is low, so that the source feeding the pin leaves its
* compliance and carries no current
{{ mos("MES", "vbc", "enb", "ibias", "vdd") }}

* enable low: the diodes and the mirror gates to vss
{{ mos("MIP", "enb", "en", "vdd", "vdd") }}
{{ mos("MIN", "enb", "en", "vss", "vss") }}
{{ mos("MEN", "vbc", "enb", "vss", "vss") }}
{{ mos("MEB", "vbn", "enb", "vss", "vss") }}
.ends lpf_bias
