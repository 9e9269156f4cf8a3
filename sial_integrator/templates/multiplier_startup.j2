{% import "multiplier.j2" as parts with context -%}
* multiplier_startup: the multiplier and the bias powered up from 0 V by a supply ramp, and the time after the
* ramp's end from which the multiplier's reference nodes and supply current stay at their operating point
{{ generated }}
.param ramp=1u
xb vdd 0 vgm vtrip ioffset imult bias
vdd vdd 0 dc {vdd} pwl 0 0 {ramp} {vdd}
vmult imult 0 dc {vdd/2} pwl 0 0 {ramp} {vdd/2}
voffset ioffset 0 dc {vdd/2} pwl 0 0 {ramp} {vdd/2}

* the multiplier on its own supply, ramped with the bias's, calibrate low and every trim at code 0
{{ instance_line }}
vddm vddm 0 dc {vdd} pwl 0 0 {ramp} {vdd}
vcalibrate calibrate 0 dc 0
{% for trim in trims %}
{% for bit in range(trim.bits + 1) %}
vt{{ trim.name }}{{ bit }} {{ trim.name }}{{ bit }} 0 dc 0
{% endfor %}
{% endfor %}

* inputs at their common modes through 50 Ohm a side, both differences at zero
vrfcm rf_cm 0 dc {{ rf_cm }}
rrfp rf_cm rf_p 50
rrfn rf_cm rf_n 50
vlocm lo_cm 0 dc {{ lo_cm }}
rlop lo_cm lo_p 50
rlon lo_cm lo_n 50

* load: X1 of the integrator, four gm_cell units a side, their outputs held at vtrip
{{ parts.load(core=False) }}
* Gear integration: under the trapezoidal rule the supply's current rings from step to step by about 1.6 %
* about its value after a 1 ns ramp, with every node still, and would read as unsettled
.option method=gear

* the run's length and the last part, in which the swing is read, for the control section
.csparam ramp_s = {ramp}
.csparam stop_s = {ramp + {{ startup.after_us }}u}
.csparam tail_from_s = {ramp + {{ startup.after_us - startup.tail_us }}u}

{{ parts.nodesets(core=False) }}

.control
* the operating point at the full supply (the sources' DC values)
op
{% for node in startup.nodes %}
let {{ node }}_op = v(xm.{{ node }})
set {{ node }}_op = "$&{{ node }}_op"
{% endfor %}
let supply_op = -i(vddm)
set supply_op = "$&supply_op"
print {% for node in startup.nodes %}{{ node }}_op {% endfor %}supply_op
destroy all

* power-up from 0 V, run to {{ startup.after_us }} us past the ramp's end; a sample is outside while a reference node is more than
* {{ startup.node_mv }} mV from its operating point or the supply current more than {{ startup.supply_pct }} % from it, and the figure is the last
* time outside less the ramp: 0 where every sample after the ramp's end is inside, and the whole {{ startup.after_us }} us where the
* last sample is still outside
set stop = "$&stop_s"
set tail_from = "$&tail_from_s"
tran {{ startup.step }} $stop uic
let outside = 0 * time
{% for node in startup.nodes %}
let outside = outside + (abs(v(xm.{{ node }}) - ${{ node }}_op) gt {{ startup.node_mv / 1000 }})
{% endfor %}
let outside = outside + (abs(-i(vddm) / $supply_op - 1) gt {{ startup.supply_pct / 100 }})
let last = length(outside) - 1
if outside[last] gt 0
  let settle_us = {{ startup.after_us }}
else
  meas tran last_outside_s when outside=0.5 cross=last
  let settle_us = (last_outside_s - ramp_s) * 1e6
  if settle_us lt 0
    let settle_us = 0
  end
end
print settle_us

* the swing of each reference node over the run's last {{ startup.tail_us }} us
{% for node in startup.nodes %}
meas tran {{ node }}_high_v max v(xm.{{ node }}) from=$tail_from to=$stop
meas tran {{ node }}_low_v min v(xm.{{ node }}) from=$tail_from to=$stop
let {{ node }}_swing_mv = ({{ node }}_high_v - {{ node }}_low_v) * 1e3
{% endfor %}
print {% for node in startup.nodes %}{{ node }}_swing_mv {% endfor %}

.endc
.end
