* tune bench of lpf_biquad: cut-off, DC gain, supply and notch from 1 to 10 kHz, rendered by boxtune benches from {{ sizing_path }}
* output loaded with the datasheet's capacitance, tuning current from a PMOS mirror with its reference on vddr
{%- import "search.j2" as search with context %}

{{ search.netlist() }}

.control
set num_threads=1

{{ search.band_ends() }}

* band points, evenly spaced in lx from the 1 kHz point to the 10 kHz point
let fc_khz = $fc_1k / 1e3
let gain_db = $g10_1k
let notch_db = $notch_1k
print fc_khz gain_db notch_db
set k = 1
repeat {{ interior }}
  let x = ($lx_1k) + $k * (($lx_10k) - ($lx_1k)) / {{ interior + 1 }}
  set x = "$&x"
  {{ search.point("$x") | indent(2) }}
  let fc_khz = fc / 1e3
  let gain_db = g10
  let notch_db = notch
  print fc_khz gain_db notch_db
  let next = $k + 1
  set k = "$&next"
end
let fc_khz = $fc_10k / 1e3
let gain_db = $g10_10k
let notch_db = $notch_10k
print fc_khz gain_db notch_db

* DC figures at the same points from one sweep, whose first point is only a lead-in
let width = (($lx_10k) - ($lx_1k)) / {{ interior + 1 }}
let first = ($lx_1k) - width
let last = ($lx_10k) + width / 2
dc vlx $&first $&last $&width
let ib = i(vib) * 1e9
let idd = -i(vdd) * 1e6
let offset = (v(vout) - v(vin)) * 1e3
let ibias_1khz_na = ib[1]
let ibias_10khz_na = ib[{{ interior + 2 }}]
print ibias_1khz_na ibias_10khz_na
let k = 1
repeat {{ interior + 2 }}
  let ibias_na = ib[$&k]
  let idd_ua = idd[$&k]
  let offset_mv = offset[$&k]
  print ibias_na idd_ua offset_mv
  let k = k + 1
end

* the sweep must stay in the state of the cut-offs: the 10 kHz end once more from its own transient
alter vlx dc = $lx_10k
op
let state_offset_mv = (v(vout) - v(vin)) * 1e3
print state_offset_mv
{%- for response in responses %}

* vout at the {{ response.khz }} kHz point, real and imaginary, for the datasheet
alter vlx dc = $lx_{{ response.tag }}
ac dec {{ per_decade }} {{ start_hz }} {{ stop_hz }}
wrdata {{ response.record }} v(vout)
{%- endfor %}
.endc
.end
