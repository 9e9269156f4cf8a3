{% import "multiplier.j2" as parts with context -%}
* multiplier_band: the multiplier's operating point, its conversion gain and the -3 dB bandwidth of each input with
* the other at +100 mV
{{ generated }}
{{ parts.cell() }}

.control
op
let cm_error_mv = ((v(out_p) + v(out_n)) / 2 - v(vtrip)) * 1e3
let supply_ma = -i(vddm) * 1e3
let fold_headroom_mv = (v(vddm) - max(v(xm.fold_p), v(xm.fold_n))) * 1e3
let tail_v = v(xm.tail)
let middle_error_mv = (v(xm.middle) - v(vtrip)) * 1e3
print cm_error_mv supply_ma fold_headroom_mv tail_v middle_error_mv
destroy all

* headroom at the corner of the grid, where one fold source carries the most
alter vrfset dc = {{ full_scale }}
alter vloset dc = {{ full_scale }}
op
let corner_headroom_mv = (v(vddm) - max(v(xm.fold_p), v(xm.fold_n))) * 1e3
print corner_headroom_mv
destroy all

{% for driven, held in (("rf", "lo"), ("lo", "rf")) %}
* {{ driven }} driven, {{ held }} at +{{ (full_scale * 1e3) | round | int }} mV
alter v{{ driven }}set dc = 0
alter v{{ held }}set dc = {{ full_scale }}
alter v{{ driven }}set acmag = 1
alter v{{ held }}set acmag = 0
ac dec {{ points_a_decade }} {{ reference_hz }} {{ stop_hz }}
let response = vdb(out_p, out_n)
let flat = response[0]
let level = flat - 3.0103
meas ac bw_{{ driven }} when response=$&level fall=1
let bw_{{ driven }}_ghz = bw_{{ driven }} / 1e9
let conversion_{{ driven }} = mag(v(out_p) - v(out_n))
let conversion_{{ driven }}_per_v = conversion_{{ driven }}[0] / {{ full_scale }}
print bw_{{ driven }}_ghz conversion_{{ driven }}_per_v
set bw_{{ driven }}_ghz = "$&bw_{{ driven }}_ghz"
destroy all

{% endfor %}
let bw_ghz = min($bw_rf_ghz, $bw_lo_ghz)
print bw_ghz
.endc
.end
