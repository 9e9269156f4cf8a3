{% import "calibration.j2" as calibration with context -%}
{% import "linear.j2" as parts with context -%}
* integrator_ac: bias and integrator at the calibrated codes, linearised about the symmetric state
{{ generated }}
.csparam hi={vdd}
xb vdd 0 vgm vtrip ioffset imult bias
{{ parts.instance() }}
vdd vdd 0 {vdd}
vmult imult 0 {vdd/2}

{{ parts.code_sources() }}
* reset closed at the start of every transient and open for op and ac; integrate always high, so that the
* hold switches close once reset has opened
vreset reset 0 dc 0 pwl(0 {vdd} {{ timing.release }} {vdd} {{ timing.released }} 0)
vintegrate integrate 0 dc {vdd}

* inputs about vtrip: a start pulse of either sign for the calibration, and the ac drive
vshape shape 0 dc 0 pwl(0 0 {{ timing.pulse[0] }} 0 {{ timing.pulse[1] }} 1 {{ timing.pulse[2] }} 1 {{ timing.pulse[3] }} 0)
vstart start 0 dc 0
bp xp 0 v = v(vtrip) + {{ 0.5 * pulse_v }} * v(start) * v(shape)
bn xn 0 v = v(vtrip) - {{ 0.5 * pulse_v }} * v(start) * v(shape)
vinp in_p xp dc 0 ac 0
vinn in_n xn dc 0 ac 0 180

* test current into out_p and out of out_n, and the load
iout out_n out_p dc 0 ac 0
cloadp out_p 0 1e-18
cloadn out_n 0 1e-18

* holds the outputs equal at DC for the linearisation, and carries nothing at 10 kHz and above; open through
* the calibration, where it would carry the offset current that the search must see
lsymmetric out_p symmetric 1e9
rsymmetric symmetric out_n 1e12

{{ parts.keep_sources() }}
{{ parts.clamp_start() }}

.nodeset v(xb.og)=0.75 v(xb.pg)=0.8 v(xb.ra)=1.2 v(xb.rb)=1.2 v(vgm)=1.2
.nodeset v(out_p)={{ nodeset_v }} v(out_n)={{ nodeset_v }}

.control
option noinit
{{ parts.calibrated() }}

{{ parts.hold_plates() }}

* gain, with no load and with the load, about the symmetric state
{{ parts.linearise() }}
let vgm_v = v(vgm)
let vtrip_v = v(vtrip)
let out_common_v = (v(out_p) + v(out_n)) / 2
let out_difference_mv = (v(out_p) - v(out_n)) * 1e3
let symmetric_current_ua = i(lsymmetric) * 1e6
print vgm_v vtrip_v out_common_v out_difference_mv symmetric_current_ua
alter vinp acmag = 0.5
alter vinn acmag = 0.5
{{ parts.ugf() }}
print ugf_mhz
alter cloadp c = {{ load }}
alter cloadn c = {{ load }}
ac dec 20 10k 10g
let gain_db = db((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
if $gain_10k_db gt 0
  meas ac ugf_hz when gain_db=0 fall=1
  let ugf_mhz = ugf_hz / 1e6
else
  let ugf_mhz = 0
end
print ugf_mhz

* output conductance of one side: the test current sets out_p - out_n = 2 / Y
alter vinp acmag = 0
alter vinn acmag = 0
alter iout acmag = 1
ac lin 1 10k 10k
let gout_us = real(2 / (v(out_p) - v(out_n))) * 1e6
print gout_us

* a core whose output conductance is not positive has a right-half-plane pole at the symmetric state, where
* its gain magnitude can look large, so it is given -100 dB
let dc_gain_db = $gain_10k_db * (gout_us gt 0) - 100 * (gout_us le 0)
print dc_gain_db
set gout_us = "$&gout_us"

* the step of the trim just above the calibrated code, which the search takes to be positive
let above = $trim_code + 1
set above = "$&above"
{{ calibration.set_trim("$above") }}
ac lin 1 10k 10k
let trim_step_us = $gout_us - real(2 / (v(out_p) - v(out_n))) * 1e6
print trim_step_us
.endc
.end
