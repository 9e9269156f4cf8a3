{#- bench parts shared by the integrator's benches: the codes, the keep sources of the hold bootstraps, and
    the op and ac about the symmetric state -#}
{% macro instance() -%}
{{ instance_line }}
{%- endmacro %}

{% macro code_sources() -%}
* codes, set by the calibration
{% for bit in range(trim_bits) %}
vtrim{{ bit }} trim{{ bit }} 0 dc 0
{% endfor %}
{% for bit in range(offset_bits + 1) %}
voffset{{ bit }} offset{{ bit }} 0 dc 0
{% endfor %}
{%- endmacro %}

{% macro keep_sources() -%}
* hold each hold bootstrap's capacitor at the voltage that it has at the end of a transient with the hold
* switches closed, for op and ac, where a floating capacitor would leave the gate at vdd; through 1 MOhm in op
* and ac, where it ties the plates together as the capacitor does, and open through every transient. An
* inductor in place of the resistor, as on the outputs, failed calibration transients in their first femtoseconds
{% for side in ("p", "n") %}
rkeep{{ side }} xi.xh{{ side }}.top kept{{ side }} 1e12
vkeep{{ side }} kept{{ side }} xi.xh{{ side }}.bottom dc 0
{% endfor %}
{%- endmacro %}

{% macro clamp_start() -%}
* the clamp is closed at the start of every transient, where op, with no edge to bootstrap it, leaves its gate
* near vdd and the clamp nearly open at slow_cold; its capacitor is therefore held at 0.85 vdd for the first
* picosecond of each transient (the hold bootstraps settle at 0.83 vdd to 0.89 vdd), and left alone in op and ac
vclampstart clampstart 0 dc 0 pwl(0 1 1p 1 2p 0)
bclampstart xi.xcl.top xi.xcl.bottom i = v(clampstart) * (v(xi.xcl.top) - v(xi.xcl.bottom) - {0.85 * vdd})
{%- endmacro %}

{% macro calibrated() -%}
let delvto_before_mv = {{ probe }} * 1e3
print delvto_before_mv

{% if codes %}
* codes given, not searched
set trim_code = {{ codes.trim }}
set first_latched = {{ codes.first_latched }}
set offset_sign = {{ codes.offset_sign }}
set offset_magnitude = {{ codes.offset_magnitude }}
{{ calibration.set_trim("$trim_code") }}
{{ calibration.set_offset("$offset_sign", "$offset_magnitude") }}
{% else %}
{{ calibration.calibrate() }}
{% endif %}

let delvto_after_mv = {{ probe }} * 1e3
let trim_code = $trim_code
let first_latched = $first_latched
let offset_sign = $offset_sign
let offset_magnitude = $offset_magnitude
print delvto_after_mv trim_code first_latched offset_sign offset_magnitude
{%- endmacro %}

{% macro hold_plates() -%}
* the hold bootstraps' capacitor voltages at the end of a transient at the calibrated codes
alter vstart dc = 0
tran {{ timing.step }} {{ timing.stop }}
{% for side in ("p", "n") %}
let plates = v(xi.xh{{ side }}.top) - v(xi.xh{{ side }}.bottom)
meas tran plates_{{ side }} find plates at={{ timing.stop }}
set plates_{{ side }} = "$&plates_{{ side }}"
{% endfor %}
destroy all
let hold_plates_v = $plates_p
print hold_plates_v
let hold_plates_v = $plates_n
print hold_plates_v
alter vkeepp dc = $plates_p
alter vkeepn dc = $plates_n
{%- endmacro %}

{% macro linearise() -%}
* the outputs held equal at DC and the bootstraps at their voltages, then the operating point
alter rsymmetric r = 1e-3
alter rkeepp r = 1e6
alter rkeepn r = 1e6
op
{%- endmacro %}

{% macro unlinearise() -%}
alter rsymmetric r = 1e12
alter rkeepp r = 1e12
alter rkeepn r = 1e12
{%- endmacro %}

{% macro ugf() -%}
ac dec 20 10k 10g
let gain_db = db((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
meas ac gain_10k_db find gain_db at=10k
set gain_10k_db = "$&gain_10k_db"

* a gain below unity from 10 kHz has no crossing, and its UGF is given as zero
if $gain_10k_db gt 0
  meas ac ugf_hz when gain_db=0 fall=1
  let ugf_mhz = ugf_hz / 1e6
else
  let ugf_mhz = 0
end
{%- endmacro %}
