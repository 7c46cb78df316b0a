* envdet: follower detector and replica, A1 with its clip and hold, rendered by boxtune netlist from {{ sizing_path }}
{%- macro mos(name, d, g, s, b, side="") -%}
{%- set dev = cell[name] -%}
{%- set stack = dev.stack | default(1) -%}
{%- set base = (name ~ side) | lower -%}
{%- for k in range(dev.units) %}
{%- for j in range(stack) %}
{%- set top = d if j == 0 else base ~ "_" ~ k ~ "_" ~ j -%}
{%- set bottom = s if j == stack - 1 else base ~ "_" ~ k ~ "_" ~ (j + 1) %}
x{{ base }}_{{ k }}{% if stack > 1 %}_{{ j }}{% endif %} {{ top }} {{ g }} {{ bottom }} {{ b }} sky130_fd_pr__{{ dev.model }} w={{ dev.w }} l={{ dev.l }} nf=1
{%- endfor -%}
{%- endfor -%}
{%- endmacro %}
{%- macro cap(name, top, bottom, side="") -%}
{%- set dev = cell[name] %}
x{{ (name ~ side) | lower }} {{ top }} {{ bottom }} sky130_fd_pr__cap_mim_m3_1 w={{ dev.w }} l={{ dev.l }}
{%- endmacro %}
{%- macro res(name, a, b) -%}
{%- set dev = cell[name] -%}
{%- for k in range(dev.units) %}
{%- set left = a if k == 0 else name | lower ~ "_" ~ k -%}
{%- set right = b if k == dev.units - 1 else name | lower ~ "_" ~ (k + 1) %}
x{{ name | lower }}_{{ k }} {{ left }} {{ right }} vss sky130_fd_pr__{{ dev.model }} l={{ dev.l }}
{%- endfor -%}
{%- endmacro %}

.subckt envdet rf out ied en vdd vss

* enable
{{ mos("MIP", "enb", "en", "vdd", "vdd") }}
{{ mos("MIN", "enb", "en", "vss", "vss") }}

* ied through its diode into the reference resistors, so vr is ied and the diode's copy on RR, and the clip rail
* vc lies RC above it; the pin opens while en is low
{{ mos("MES", "ied", "en", "vbn", "vss") }}
{{ mos("MND", "vbn", "vbn", "vc", "vss") }}
{{ mos("MEB", "vbn", "enb", "vss", "vss") }}
{{ res("RC", "vc", "vr") }}
{{ res("RR", "vr", "vss") }}
{{ mos("CVC", "vdd", "vc", "vdd", "vdd") }}
{{ mos("CVR", "vdd", "vr", "vdd", "vdd") }}

* PMOS bias and its copies
{{ mos("MNP", "vbp", "vbn", "vc", "vss") }}
{{ mos("MPD", "vbp", "vbp", "vdd", "vdd") }}
{{ mos("MEP", "vbp", "en", "vdd", "vdd") }}
{{ mos("MSD", "sd", "vbp", "vdd", "vdd") }}
{{ mos("MSR", "sr", "vbp", "vdd", "vdd") }}
{{ mos("MT", "t", "vbp", "vdd", "vdd") }}

* sink of the output follower
{{ mos("MQ", "vbk", "vbp", "vdd", "vdd") }}
{{ mos("MKD", "vbk", "vbk", "vss", "vss") }}
{{ mos("MKE", "vbk", "enb", "vss", "vss") }}
{{ mos("MK", "out", "vbk", "vss", "vss") }}

* detector and replica, each in its own well on its source; the replica's gate is biased as the detector's, so
* that vr reaches neither source at the envelope's frequencies
{{ cap("CC", "g", "rf") }}
{{ mos("MD", "vss", "g", "sd", "sd") }}
{{ cap("CSD", "sd", "vss") }}
{{ mos("PG", "g", "xg", "xg", "xg") }}
{{ mos("PG", "vr", "xg", "xg", "xg", side="b") }}
{{ mos("S1", "g", "hold1", "vr", "vr") }}
{{ cap("CGR", "gr", "vss") }}
{{ mos("MR", "vss", "gr", "sr", "sr") }}
{{ cap("CSR", "sr", "vss") }}
{{ mos("PR", "gr", "xr", "xr", "xr") }}
{{ mos("PR", "vr", "xr", "xr", "xr", side="b") }}
{{ mos("S1R", "gr", "hold1", "vr", "vr") }}

* A1: the difference of the two sources through C_in, its gain C_in / C_f; the switches' wells sit on a node
* that they connect to, since a junction to vss would leak into the pseudo-resistors
{{ cap("CIN", "nm", "sd", side="_m") }}
{{ cap("CIN", "np", "sr", side="_p") }}
{{ cap("CF", "nm", "out", side="_m") }}
{{ cap("CF", "np", "vr", side="_p") }}
{{ mos("PM", "nm", "xm", "xm", "xm") }}
{{ mos("PM", "out", "xm", "xm", "xm", side="b") }}
{{ mos("PP", "np", "xp", "xp", "xp") }}
{{ mos("PP", "vr", "xp", "xp", "xp", side="b") }}
{{ mos("S2", "nm", "hold2", "out", "out") }}
{{ mos("S3", "np", "hold2", "vr", "vr") }}

* folded cascode
{{ mos("MI", "fp", "np", "t", "t") }}
{{ mos("MI", "fm", "nm", "t", "t", side="b") }}
{{ mos("MFS", "fp", "vbs", "vss", "vss") }}
{{ mos("MFS", "fm", "vbs", "vss", "vss", side="b") }}
{{ mos("MSB", "vbs", "vbp", "vdd", "vdd") }}
{{ mos("MSBD", "vbs", "vbs", "vss", "vss") }}
{{ mos("MSBE", "vbs", "enb", "vss", "vss") }}
{{ mos("MC", "dp", "vnc", "fp", "vss") }}
{{ mos("MC", "y", "vnc", "fm", "vss", side="b") }}
{{ mos("MCB", "vnc", "vbp", "vdd", "vdd") }}
{{ mos("MCDT", "vnc", "vnc", "vnm", "vss") }}
{{ mos("MCDB", "vnm", "vnm", "vss", "vss") }}
{{ mos("MCBE", "vnc", "enb", "vss", "vss") }}
{{ mos("MTP", "dp", "dp", "vdd", "vdd") }}
{{ mos("MTP", "y", "dp", "vdd", "vdd", side="b") }}
{{ cap("CY", "y", "vss") }}

* the output follower draws from vc, so out stops at the clip; its well sits on out
{{ mos("MF", "vc", "y", "out", "out") }}

* while A1 is held, y carries CYH as well, which keeps the unity-gain loop through the follower stable
{{ mos("SY", "y", "hold2", "yh", "vss") }}
{{ mos("CYH", "vdd", "yh", "vdd", "vdd") }}

* release delays: a quarter of ied charges CT1 and CT2 from vss once en is high
{{ mos("MR1", "t1", "vbp", "vdd", "vdd") }}
{{ cap("CT1", "t1", "vss") }}
{{ mos("MZ1", "t1", "enb", "vss", "vss") }}
{{ mos("IAP", "h1a", "t1", "vdd", "vdd") }}
{{ mos("IAN", "h1a", "t1", "vss", "vss") }}
{{ mos("IBP", "h1b", "h1a", "vdd", "vdd") }}
{{ mos("IBN", "h1b", "h1a", "vss", "vss") }}
{{ mos("ICP", "hold1", "h1b", "vdd", "vdd") }}
{{ mos("ICN", "hold1", "h1b", "vss", "vss") }}
{{ mos("MR2", "t2", "vbp", "vdd", "vdd") }}
{{ cap("CT2", "t2", "vss") }}
{{ mos("MZ2", "t2", "enb", "vss", "vss") }}
{{ mos("IAP", "h2a", "t2", "vdd", "vdd", side="b") }}
{{ mos("IAN", "h2a", "t2", "vss", "vss", side="b") }}
{{ mos("IBP", "h2b", "h2a", "vdd", "vdd", side="b") }}
{{ mos("IBN", "h2b", "h2a", "vss", "vss", side="b") }}
{{ mos("ICP", "hold2", "h2b", "vdd", "vdd", side="b") }}
{{ mos("ICN", "hold2", "h2b", "vss", "vss", side="b") }}
.ends envdet
