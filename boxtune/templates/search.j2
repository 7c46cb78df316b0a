{% macro point(x) -%}
alter vlx dc = {{ x }}
ac dec {{ per_decade }} {{ start_hz }} {{ stop_hz }}
let gain = vdb(vout)
meas ac g10 find gain at={{ gain_hz }}
let corner = g10 - 3
* a block whose gain never falls 3 dB under its 10 Hz value after that point has no cut-off in the sweep: its end
* stands for fc and the lowest gain for the floor, so that the band ends are not reached and the deck goes on
meas ac low min gain from={{ gain_hz }} to={{ stop_hz }}
let dip = low - corner
if dip < 0
  meas ac fc when gain=$&corner fall=1
  meas ac floor min gain from=$&fc to={{ floor_to_hz }}
else
  let fc = {{ stop_hz }}
  let floor = low
end
let notch = g10 - floor
let lnfc = ln(fc)
{%- endmacro %}
{%- macro keep(tag) -%}
set fc_{{ tag }} = "$&fc"
set lnfc_{{ tag }} = "$&lnfc"
set g10_{{ tag }} = "$&g10"
set notch_{{ tag }} = "$&notch"
{%- endmacro %}
{%- macro search(tag, target) -%}
set xa = $lx_lo
let g = ($lnfc_lo) - {{ target }}
set ga = "$&g"
set xb = $lx_hi
let g = ($lnfc_hi) - {{ target }}
set gb = "$&g"
set side = 0
set x_{{ tag }} = $lx_lo
set g_{{ tag }} = $ga
set fc_{{ tag }} = $fc_lo
set g10_{{ tag }} = $g10_lo
set notch_{{ tag }} = $notch_lo
let nearer = abs($gb) - abs($ga)
if nearer < 0
  set x_{{ tag }} = $lx_hi
  set g_{{ tag }} = $gb
  set fc_{{ tag }} = $fc_hi
  set g10_{{ tag }} = $g10_hi
  set notch_{{ tag }} = $notch_hi
end
repeat {{ steps }}
  let open = ($ga) * ($gb)
  let miss = abs($g_{{ tag }})
  if open < 0
    if miss > {{ hold }}
      let next = (($xa) * ($gb) - ($xb) * ($ga)) / (($gb) - ($ga))
      set x = "$&next"
      {{ point("$x") | indent(6) }}
      let g = lnfc - {{ target }}
      let better = abs(g) - abs($g_{{ tag }})
      if better < 0
        set x_{{ tag }} = $x
        set g_{{ tag }} = "$&g"
        {{ keep(tag) | indent(8) }}
      end
      let same = g * ($gb)
      if same > 0
        set xb = $x
        set gb = "$&g"
        if $side = 1
          let half = ($ga) / 2
          set ga = "$&half"
        end
        set side = 1
      else
        set xa = $x
        set ga = "$&g"
        if $side = -1
          let half = ($gb) / 2
          set gb = "$&half"
        end
        set side = -1
      end
    end
  end
end
set lx_{{ tag }} = $x_{{ tag }}
{%- endmacro %}
{%- macro netlist(stimulus="", enable="{vdd}", supply="{vdd}") -%}
vdd vdd 0 {{ supply }}
vddr vddr 0 {vdd}
ven en 0 {{ enable }}
vin vin 0 dc {{ vcm }} ac 1{{ stimulus }}
cload vout 0 {{ load_pf }}p

* reference ibias,lo exp(lx ln(ibias,hi / ibias,lo)), steered by lx
vlx lx 0 dc 0
biref ref 0 i = {{ lo }} * exp(v(lx) * {{ span }})
xmpr ref ref vddr vddr sky130_fd_pr__pfet_01v8_lvt w={{ source.w }} l={{ source.l }}
xmpo ibs ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ source.w }} l={{ source.l }}
vib ibs ibias 0

xdut vin vout ibias en vdd 0 lpf_biquad
{%- endmacro %}
{%- macro band_ends() -%}
* Newton from ngspice's initial junction voltages does not converge, and gmin and source stepping end at ss_cold in
* a state with every conveyor off, so every operating point comes from a transient at full supply. ngspice starts
* each one from zero; only a DC sweep carries a solution from one point to the next.
optran 0 0 0 {{ optran_step }} {{ optran_stop }} 0

* pin current against lx, so that the ends of the range hold at the pin whatever the mirror's ratio
dc vlx {{ sweep.start }} {{ sweep.stop }} {{ sweep.step }}
let lnib = ln(i(vib))
meas dc lx_lo when lnib={{ ln_lo }} cross=1
meas dc lx_hi when lnib={{ ln_hi }} cross=1
set lx_lo = "$&lx_lo"
set lx_hi = "$&lx_hi"

* ends of the datasheet range
{{ point("$lx_lo") }}
let fc_lo_khz = fc / 1e3
print fc_lo_khz
{{ keep("lo") }}
{{ point("$lx_hi") }}
let fc_hi_khz = fc / 1e3
print fc_hi_khz
{{ keep("hi") }}

* the band ends by regula falsi in log fc against lx (Illinois steps) inside the range, stopped within {{ "%g" | format(hold * 100) }} %;
* when the range does not hold a target, its nearer end stands for it and the band is not reached
{{ search("1k", ln_1k) }}
{{ search("10k", ln_10k) }}
{%- endmacro %}
