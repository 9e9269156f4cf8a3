{#- the multiplier's test cell: bias, multiplier and a core of the integrator's units as its load -#}
{% macro cell(core=True) -%}
xb vdd 0 vgm vtrip ioffset imult bias
vdd vdd 0 {vdd}
vmult imult 0 {vdd/2}
voffset ioffset 0 {vdd/2}

* the multiplier on its own supply, so that its current is read apart from the bias and the load
{{ instance_line }}
vddm vddm 0 {vdd}
vcalibrate calibrate 0 dc 0

* trim codes: one source a trim holds the signed code, which sets the sign and magnitude bits; a magnitude past
* the top code reads as the top code, so that the coarse sweep can end on its own step
{% for trim in trims %}
vcode{{ trim.name }} code{{ trim.name }} 0 dc 0
{% for bit in range(trim.bits) %}
b{{ trim.name }}{{ bit }} {{ trim.name }}{{ bit }} 0 v = {vdd} * (floor(min(floor(abs(v(code{{ trim.name }})) + 0.5), {{ trim.top }}) / {{ 2 ** bit }}) - 2 * floor(min(floor(abs(v(code{{ trim.name }})) + 0.5), {{ trim.top }}) / {{ 2 ** (bit + 1) }}))
{% endfor %}
b{{ trim.name }}{{ trim.bits }} {{ trim.name }}{{ trim.bits }} 0 v = v(code{{ trim.name }}) < -0.25 ? {vdd} : 0
{% endfor %}

* inputs: differential sources about the port's common mode; point k of the DC grid (vgrid) walks the rows
* of lo in turn and the rf points of each row forth and back, so that no step jumps the whole rf range, and
* k = 40 is the grid's centre, where both inputs follow vrf and vlo alone
vgrid grid 0 dc 40
vrfset rf_set 0 dc 0 ac 0
vloset lo_set 0 dc 0 ac 0
brf rf 0 v = v(rf_set) + {{ grid_step }} * ((floor(v(grid) / 9 + 0.01) - 2 * floor(v(grid) / 18 + 0.01)) * (8 - 2 * (v(grid) - 9 * floor(v(grid) / 9 + 0.01))) + v(grid) - 9 * floor(v(grid) / 9 + 0.01) - 4)
blo lo 0 v = v(lo_set) + {{ grid_step }} * (floor(v(grid) / 9 + 0.01) - 4)
erfp rf_p rf_cm rf 0 0.5
erfn rf_n rf_cm rf 0 -0.5
vrfcm rf_cm 0 dc {{ rf_cm }}
elop lo_p lo_cm lo 0 0.5
elon lo_n lo_cm lo 0 -0.5
vlocm lo_cm 0 dc {{ lo_cm }}

{% if core %}
* load: X1 of the integrator, four gm_cell units a side, on a core of the integrator's network units and MIM
* capacitors, so that X1's gate-drain capacitance is multiplied as in the integrator
{% else %}
* load: X1 of the integrator, four gm_cell units a side, their outputs held at vtrip, because a core would
* integrate the DC grid to its rails and only slow the sweep
{% endif %}
{{ load(core) }}
{{ nodesets(core) }}{%- endmacro %}

{% macro search(trim) -%}
{% if trim.rf == 0 and trim.lo == 0 %}
* {{ trim.name | replace("_", " ") }} trim with both inputs at zero: a sweep of every {{ trim.coarse }}th code, then of every code about the
* output's zero crossing, and the code nearest the crossing
alter vrfset dc = 0
alter vloset dc = 0
dc vcode{{ trim.name }} -{{ trim.top }} {{ trim.coarse_stop }} {{ trim.coarse }}
let vd = v(out_p) - v(out_n)
meas dc coarse_{{ trim.name }} when vd=0 cross=1
let low = max(floor(coarse_{{ trim.name }}) - {{ trim.coarse }}, -{{ trim.top }})
let high = min(floor(coarse_{{ trim.name }}) + {{ trim.coarse + 1 }}, {{ trim.top }})
set low = "$&low"
set high = "$&high"
destroy all
dc vcode{{ trim.name }} $low $high 1
let vd = v(out_p) - v(out_n)
meas dc crossing_{{ trim.name }} when vd=0 cross=1
{% else %}
* {{ trim.name | replace("_", " ") }} trim: every other code with {{ "rf" if trim.rf else "lo" }} at minus and then at plus full scale, and the code
* nearest the zero crossing of the difference, interpolated between the swept codes; the difference leaves out
* the offset and the even terms, and a trim that does not reach the crossing stops at its end
{% set count = (2 * trim.top) // trim.coarse + 1 %}
alter vrfset dc = 0
alter vloset dc = 0
dc vcode{{ trim.name }} -{{ trim.top }} {{ trim.top }} {{ trim.coarse }} v{{ "rf" if trim.rf else "lo" }}set -{{ trim.rf or trim.lo }} {{ trim.rf or trim.lo }} {{ 2 * (trim.rf or trim.lo) }}
let vd = v(out_p) - v(out_n)
let difference = vd[{{ count }}, {{ 2 * count - 1 }}] - vd[0, {{ count - 1 }}]
if abs(difference[0]) lt abs(difference[{{ count - 1 }}])
  let crossing_{{ trim.name }} = -{{ trim.top }}
else
  let crossing_{{ trim.name }} = {{ trim.top }}
end
let index = 0
let found = 0
while index < {{ count - 1 }}
  let before = difference[index]
  let after = difference[index + 1]
  if (before * after le 0) & (found eq 0) & (before ne after)
    let crossing_{{ trim.name }} = -{{ trim.top }} + {{ trim.coarse }} * (index + before / (before - after))
    let found = 1
  end
  let index = index + 1
end
{% endif %}
let code = max(min(floor(crossing_{{ trim.name }} + 0.5), {{ trim.top }}), -{{ trim.top }})
set code_{{ trim.name }} = "$&code"
alter vcode{{ trim.name }} dc = $code_{{ trim.name }}
echo {{ trim.name }}_code = $code_{{ trim.name }}
destroy all
{%- endmacro %}

{#- X1's four gm_cell units a side, on a core of the integrator's network units and MIM capacitors or with their
    outputs held at vtrip -#}
{% macro load(core=True) -%}
{% for side in ("p", "n") %}
{% for unit in range(1, x1_units + 1) %}
x1{{ side }}{{ unit }} out_{{ side }} core_{{ side }} vgm 0 gm_cell
{% endfor %}
{% if core %}
xc{{ side }} core_{{ side }} 0 {{ mim }} W={{ mim_side }} L={{ mim_side }}
{% else %}
ecore{{ side }} core_{{ side }} 0 vtrip 0 1
{% endif %}
{% endfor %}
{% if core %}
{% for unit in range(1, self_units + 1) %}
x5_{{ unit }} core_p core_p vgm 0 gm_net
x4_{{ unit }} core_n core_n vgm 0 gm_net
{% endfor %}
{% for unit in range(1, cross_units + 1) %}
x6_{{ unit }} core_n core_p vgm 0 gm_net
x3_{{ unit }} core_p core_n vgm 0 gm_net
{% endfor %}
{% endif %}
{%- endmacro %}

{% macro nodesets(core=True) -%}
.nodeset v(xb.og)=0.75 v(xb.pg)=0.8 v(xb.ra)=1.2 v(xb.rb)=1.2 v(vgm)=1.2
{% if core %}
.nodeset v(core_p)={{ nodeset_v }} v(core_n)={{ nodeset_v }}
{% endif %}
.nodeset v(out_p)={{ nodeset_v }} v(out_n)={{ nodeset_v }}
{%- endmacro %}
