{% import "calibration.j2" as calibration with context -%}
{% import "linear.j2" as parts with context -%}
{#- the measurement lines of one frame; full prints every figure, otherwise only the droop and the held value -#}
{% macro frame_run(full) -%}
{% if full %}
{% for line in stress_saved %}
{{ line }}
{% endfor %}
{% endif %}
tran {{ frame.step }} {{ frame.stop }}n 0 {{ frame.most_step }}
let vd = v(out_p) - v(out_n)

* the hold edge: the p hold switch's gate a tenth of vdd below its level late in integrate, which is before
* the switch starts to open, so that the pedestal counts
meas tran gate_on find v(xi.xhp.gate) at={{ frame.gate_level_at }}n
let gate_edge = v(xi.xhp.gate) - gate_on + 0.1 * hi
meas tran hold_edge when gate_edge=0 fall=1
set edge = "$&hold_edge"
let pedestal_at = hold_edge + {{ frame.pedestal_span }}e-9
let late_at = hold_edge + {{ frame.late }}e-9
let end_at = hold_edge + {{ frame.droop_span }}e-9
set pedestal_at = "$&pedestal_at"
set late_at = "$&late_at"
set end_at = "$&end_at"
meas tran held find vd at=$edge
meas tran settled find vd at=$pedestal_at
meas tran late find vd at=$late_at
meas tran held_end find vd at=$end_at

* a held value under 1 mV decides nothing, and the droop is then not printed
if abs(held) ge 1e-3
  let droop_pct = abs(held_end - held) / abs(held) * 100
  print droop_pct
end
{% if full %}
let held_mv = held * 1e3
let pedestal_mv = (settled - held) * 1e3
let late_droop_pct = abs(held_end - late) / abs(held) * 100
print held_mv pedestal_mv late_droop_pct

* the ideal integration of the same input to the hold edge, and the leaky one of a core with the measured
* DC gain and UGF
let vin = v(in_p) - v(in_n)
let area = integ(vin)
let weighted = vin * exp((time - hold_edge) / $tau)
let leaky_area = integ(weighted)
meas tran area_edge find area at=$edge
meas tran leaky_edge find leaky_area at=$edge
let ideal_mv = -2 * pi * $ugf_hz * area_edge * 1e3
let leaky_mv = -2 * pi * $ugf_hz * leaky_edge * 1e3
let held_ideal_ratio = held_mv / ideal_mv
let held_ratio = held_mv / leaky_mv
print ideal_mv leaky_mv held_ideal_ratio held_ratio

* the held value against the core's own differential output at the hold edge, which a hold switch that lags
* (design review DR5) pulls below one
let core_difference = v(xi.core_p) - v(xi.core_n)
meas tran core_held find core_difference at=$edge
let held_core_ratio = held / core_held
print held_core_ratio

* the previous frame's result at the end of the next frame's reset
meas tran residue find vd at={{ frame.next_reset_off }}n
let residue_mv = residue * 1e3
print residue_mv

* dead times at the switches: a gate or drive is taken to be off below a fifth of vdd, and the dead time runs
* from one falling through that level to the next rising through it
let low = 0.2 * hi
let hold_gate = v(xi.xhp.gate) - low
let clamp_gate = v(xi.xcl.gate) - low
let rst_drive = v(xi.rst) - low
meas tran rst_fall when rst_drive=0 fall=1
meas tran clamp_fall when clamp_gate=0 fall=1
meas tran hold_rise when hold_gate=0 rise=1
meas tran hold_fall when hold_gate=0 fall=1
meas tran clamp_rise when clamp_gate=0 rise=1
meas tran rst_rise when rst_drive=0 rise=1
let dead_time_ps = (hold_rise - rst_fall) * 1e12
print dead_time_ps
let dead_time_ps = (hold_rise - clamp_fall) * 1e12
print dead_time_ps
let dead_time_ps = (clamp_rise - hold_fall) * 1e12
print dead_time_ps
let dead_time_ps = (rst_rise - hold_fall) * 1e12
print dead_time_ps

* the clamp's bootstrap recharges while the clamp is open: the time from its drive falling through half vdd until
* its capacitor stays within {{ frame.recharged_share * 100 }} % of the voltage that it has when the drive next rises through a tenth
* of vdd, against the time between the drive's half-vdd crossings
let clamp_drive = v(xi.clamp) - 0.5 * hi
let clamp_start = v(xi.clamp) - 0.1 * hi
meas tran clamp_open when clamp_drive=0 fall=1
meas tran clamp_close when clamp_drive=0 rise=1
meas tran clamp_closing when clamp_start=0 rise=1
set clamp_open = "$&clamp_open"
set clamp_closing = "$&clamp_closing"
let bootstrap = v(xi.xcl.top) - v(xi.xcl.bottom)
meas tran bootstrap_final find bootstrap at=$clamp_closing
let bootstrap_band = abs(bootstrap - bootstrap_final) - {{ frame.recharged_share }} * bootstrap_final
meas tran recharged when bootstrap_band=0 cross=last from=$clamp_open to=$clamp_closing
let clamp_recharge_ns = (recharged - clamp_open) * 1e9
let clamp_open_ns = (clamp_close - clamp_open) * 1e9
let clamp_recharge_share = clamp_recharge_ns / clamp_open_ns
print clamp_recharge_ns clamp_open_ns clamp_recharge_share

{% for line in stress_lines %}
{{ line }}
{% endfor %}
{% else %}
let mid_scale_held_mv = held * 1e3
print mid_scale_held_mv
{% endif %}
destroy all
{%- endmacro -%}
* integrator_hold: bias and integrator at the calibrated codes in the specification's frame, then the reset of the next
{{ generated }}
.csparam hi={vdd}
xb vdd 0 vgm vtrip ioffset imult bias
{{ parts.instance() }}
vdd vdd 0 {vdd}
vmult imult 0 {vdd/2}

{{ parts.code_sources() }}
* calibration: reset released at the start of each transient and open for op and ac, integrate high, and a
* start pulse of either sign; the frame's waveforms replace them after the calibration, and its input is the
* start source times the window
vreset reset 0 dc 0 pwl(0 {vdd} {{ timing.release }} {vdd} {{ timing.released }} 0)
vintegrate integrate 0 dc {vdd} pwl(0 {vdd} {{ timing.stop }} {vdd})
vshape shape 0 dc 0 pwl(0 0 {{ timing.pulse[0] }} 0 {{ timing.pulse[1] }} 1 {{ timing.pulse[2] }} 1 {{ timing.pulse[3] }} 0)
vstart start 0 dc 0

* inputs about vtrip
bp xp 0 v = v(vtrip) + {{ 0.5 * pulse_v }} * v(start) * v(shape)
bn xn 0 v = v(vtrip) - {{ 0.5 * pulse_v }} * v(start) * v(shape)
vinp in_p xp dc 0 ac 0
vinn in_n xn dc 0 ac 0 180

* holds the outputs equal at DC for the linearisation, and carries nothing at 10 kHz and above; open through
* every transient
lsymmetric out_p symmetric 1e9
rsymmetric symmetric out_n 1e12

{{ parts.keep_sources() }}
{{ parts.clamp_start() }}

.nodeset v(xb.og)=0.75 v(xb.pg)=0.8 v(xb.ra)=1.2 v(xb.rb)=1.2 v(vgm)=1.2
.nodeset v(out_p)={{ nodeset_v }} v(out_n)={{ nodeset_v }}

.control
option noinit
{{ parts.calibrated() }}

{% if linear %}
* small-signal figures given, not measured
set ugf_hz = {{ linear.ugf_hz }}
set gain_10k_db = {{ linear.gain_db }}
{% else %}
{{ parts.hold_plates() }}

* DC gain and UGF with no load at the calibrated codes, for the leaky reference
{{ parts.linearise() }}
alter vinp acmag = 0.5
alter vinn acmag = 0.5
{{ parts.ugf() }}
set ugf_hz = "$&ugf_hz"
destroy all
{{ parts.unlinearise() }}
alter vinp acmag = 0
alter vinn acmag = 0
{% endif %}
let ugf_mhz = $ugf_hz / 1e6
let dc_gain_db = $gain_10k_db
print ugf_mhz dc_gain_db

* the leaky core's time constant, and the input that it integrates to {{ frame.leaky_target_v }} V in the window
let tau = exp($gain_10k_db * 0.11512925465) / (2 * pi * $ugf_hz)
let window = {{ frame.integrate[1] - frame.integrate[0] }}e-9
let amplitude = {{ frame.leaky_target_v }} / (2 * pi * $ugf_hz * tau * (1 - exp(-window / tau)))
let amplitude_mv = amplitude * 1e3
print amplitude_mv
set tau = "$&tau"

* the frame: reset to {{ frame.reset_off }} ns, integrate from {{ frame.integrate[0] }} ns to {{ frame.integrate[1] }} ns, the next frame's reset from {{ frame.length }} ns to {{ frame.next_reset_off }} ns,
* and the input while integrate is high
let high = hi
set high = "$&high"
let start = amplitude / {{ pulse_v }}
set start = "$&start"
alter vstart dc = $start
alter @vshape[pwl] = [ 0 0 {{ frame.integrate[0] }}e-9 0 {{ frame.integrate[0] + frame.edge }}e-9 1 {{ frame.integrate[1] }}e-9 1 {{ frame.integrate[1] + frame.edge }}e-9 0 ]
alter @vreset[pwl] = [ 0 $high {{ frame.reset_off }}e-9 $high {{ frame.reset_off + frame.edge }}e-9 0 {{ frame.length }}e-9 0 {{ frame.length + frame.edge }}e-9 $high {{ frame.next_reset_off }}e-9 $high {{ frame.next_reset_off + frame.edge }}e-9 0 ]
alter @vintegrate[pwl] = [ 0 0 {{ frame.integrate[0] }}e-9 0 {{ frame.integrate[0] + frame.edge }}e-9 $high {{ frame.integrate[1] }}e-9 $high {{ frame.integrate[1] + frame.edge }}e-9 0 ]

* the frame at the calibrated codes
{{ frame_run(true) }}

* once more with the offset code at mid-scale, whose current the clamp must carry in hold
{{ calibration.set_offset(1, mid_scale) }}
{{ frame_run(false) }}
.endc
.end
