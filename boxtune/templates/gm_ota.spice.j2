* gm_ota: triode-pair transconductor with three-input amplifier, rendered by boxtune netlist from {{ sizing_path }}
{%- macro mos(name, d, g, s, b) -%}
{%- set dev = cell[name] -%}
{%- set stack = dev.stack | default(1) -%}
{%- for k in range(dev.units) %}
{%- if stack == 1 %}
x{{ name | lower }}_{{ k }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ dev.model }} w={{ dev.w }} l={{ dev.l }} nf=1
{%- else %}
{%- for j in range(stack) %}
{%- set top = d if j == 0 else "%s_%d_%d" % (name | lower, k, j) %}
{%- set bottom = s if j == stack - 1 else "%s_%d_%d" % (name | lower, k, j + 1) %}
x{{ name | lower }}_{{ k }}_{{ j }} {{ top }} {{ g }} {{ bottom }} {{ b }} sky130_fd_pr__{{ dev.model }} w={{ dev.w }} l={{ dev.l }} nf=1
{%- endfor %}
{%- endif %}
{%- endfor -%}
{%- endmacro %}
{%- macro mim(name, top, bottom) -%}
{%- set dev = cell[name] -%}
{%- for k in range(dev.units) %}
x{{ name | lower }}_{{ k }} {{ top }} {{ bottom }} sky130_fd_pr__{{ dev.model }} w={{ dev.w }} l={{ dev.l }}
{%- endfor -%}
{%- endmacro %}
{%- set g3 = "g1" if probe else "o1" %}
{%- set g4 = "g2" if probe else "o2" %}

.subckt gm_ota inp inn out vbc vbn en vdd vss

* I_T through a cascode, so MNT works at the drain voltage of its diode in lpf_bias
{{ mos("MNT", "xt", "vbn", "vss", "vss") }}
{{ mos("MNTK", "r", "vbc", "xt", "vss") }}

* copies of ibias
{{ mos("MNP", "vbp", "vbn", "vss", "vss") }}
{{ mos("MPD", "vbp", "vbp", "vdd", "vdd") }}
{{ mos("MP0", "s", "vbp", "vdd", "vdd") }}
{{ mos("MNTAIL", "t", "vbn", "vss", "vss") }}
{{ mos("MNC", "vcp", "vbn", "vss", "vss") }}
{{ mos("MCD", "vcp", "vcp", "vdd", "vdd") }}
{{ mos("MNL", "vbl", "vbn", "vss", "vss") }}
{{ mos("MPL", "vbl", "vbl", "vdd", "vdd") }}

* triode pair, wells tied to s
{{ mos("M1", "d1", "inn", "s", "s") }}
{{ mos("M2", "d2", "inp", "s", "s") }}

* reference level r = s - R_T I_T
{%- set rt = cell["RT"] %}
{%- for k in range(rt.units) %}
xrt_{{ k }} {{ "s" if k == 0 else "rt_%d" % k }} {{ "r" if k == rt.units - 1 else "rt_%d" % (k + 1) }} vss sky130_fd_pr__{{ rt.model }} l={{ rt.l }}
{%- endfor %}

* three-input amplifier, folded
{{ mos("MSA", "xa", "vbl", "vdd", "vdd") }}
{{ mos("MSB", "xb", "vbl", "vdd", "vdd") }}
{{ mos("MSC", "xc", "vbl", "vdd", "vdd") }}
{{ mos("MA", "xa", "d1", "t", "vss") }}
{{ mos("MB", "xb", "d2", "t", "vss") }}
{{ mos("MC", "xc", "r", "t", "vss") }}
{{ mos("MKA", "fa", "vcp", "xa", "vdd") }}
{{ mos("MKB", "fb", "vcp", "xb", "vdd") }}
{{ mos("MKC1", "o1", "vcp", "xc", "vdd") }}
{{ mos("MKC2", "o2", "vcp", "xc", "vdd") }}
{{ mos("MDA", "fa", "fa", "vss", "vss") }}
{{ mos("MDB", "fb", "fb", "vss", "vss") }}
{{ mos("MNA", "o1", "fa", "vss", "vss") }}
{{ mos("MNB", "o2", "fb", "vss", "vss") }}
{%- if probe %}

* loop-gain probes, only in the analysis copy
vprobe1 o1 g1 dc 0 ac 0
vprobe2 o2 g2 dc 0 ac 0
iprobe1 vss g1 dc 0 ac 0
iprobe2 vss g2 dc 0 ac 0
{%- endif %}

* conveyors, 1/N copies and output fold; M5K holds the drain of M5 near the output's level, as M6 sees it
{{ mos("M3", "d1", g3, "vss", "vss") }}
{{ mos("M4", "d2", g4, "vss", "vss") }}
{{ mos("M5", "f5", "o1", "vss", "vss") }}
{{ mos("M5K", "f", "vbc", "f5", "vss") }}
{{ mos("M6", "out", "o2", "vss", "vss") }}
{{ mos("M7", "f7", "f", "vdd", "vdd") }}
{{ mos("M8", "f8", "f", "vdd", "vdd") }}
{{ mos("M7K", "f", "vcp", "f7", "vdd") }}
{{ mos("M8K", "fo", "vcp", "f8", "vdd") }}

* the low-Vt fold leaks at V_SG = 0 when hot, so MEF opens it while en is low
{{ mos("MEF", "fo", "en", "out", "vss") }}

* Miller capacitors of the differential loop, zero of the common-mode loop at s
{{ mim("CC1", "o1", "d1") }}
{{ mim("CC2", "o2", "d2") }}
{{ mos("CS", "vss", "s", "vss", "vss") }}

* enable: PMOS bias to vdd, conveyor gates and output to vss
{{ mos("MIP", "enb", "en", "vdd", "vdd") }}
{{ mos("MIN", "enb", "en", "vss", "vss") }}
{{ mos("MEP", "vbp", "en", "vdd", "vdd") }}
{{ mos("MEPL", "vbl", "en", "vdd", "vdd") }}
{{ mos("MEO1", "o1", "enb", "vss", "vss") }}
{{ mos("MEO2", "o2", "enb", "vss", "vss") }}
{{ mos("MEOUT", "out", "enb", "vss", "vss") }}
.ends gm_ota
