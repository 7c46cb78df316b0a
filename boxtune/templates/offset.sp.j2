* threshold mismatch of gm_ota at {{ corner.name }}, ibias {{ ibias }}, rendered by boxtune offset from {{ sizing_path }}
* a 0 V source in series with the gates of every MOS group of gm_ota, stepped by {{ step }} one at a time

.lib {{ library }} {{ corner.process }}
.temp {{ corner.temp }}

{{ cells }}

vdd vdd 0 {{ corner.vdd }}
vddr vddr 0 {{ corner.vdd }}
ven en 0 {{ corner.vdd }}
vcm cm 0 {{ vcm }}
vinn inn cm 0
vinp inp cm dc 0
vout out cm 0

iref ref 0 dc {{ ibias }}
xmpr ref ref vddr vddr sky130_fd_pr__pfet_01v8_lvt w={{ source.w }} l={{ source.l }}
xmpo ibs ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ source.w }} l={{ source.l }}
vib ibs ib 0

xbias ib en vbc vbn vdd 0 lpf_bias
xdut inp inn out vbc vbn en vdd 0 gm_ota

* gmin stepping never converges on this cell, so ngspice goes straight to source stepping
.option gminsteps=0

.control
set num_threads=1

* nominal
op
let ibias = i(vib)
let vsd_mean = v(xdut.s) - (v(xdut.d1) + v(xdut.d2)) / 2
let dvsd_nominal = v(xdut.d2) - v(xdut.d1)
let iout_nominal = i(vout)
print ibias vsd_mean dvsd_nominal iout_nominal

* input step
alter vinp dc = {{ step }}
op
let dvsd_input = v(xdut.d2) - v(xdut.d1)
let iout_input = i(vout)
print dvsd_input iout_input
alter vinp dc = 0

* one gate at a time
{%- for name in names %}
alter v.xdut.vs_{{ name }} dc = {{ step }}
op
let dvsd_{{ name }} = v(xdut.d2) - v(xdut.d1)
let iout_{{ name }} = i(vout)
print dvsd_{{ name }} iout_{{ name }}
alter v.xdut.vs_{{ name }} dc = 0
{%- endfor %}
.endc
.end
