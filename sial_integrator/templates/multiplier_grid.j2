{% import "multiplier.j2" as parts with context -%}
* multiplier_grid: the multiplier's trims set from the sign of its output, then its 9 by 9 DC grid
{{ generated }}
{{ parts.cell(core=False) }}

* a trim bit that is off leaves its mirror's source floating, and the sweeps that switch bits on and off then
* fall back to gmin stepping; 1 GOhm from every node to ground halves the iterations, and moved the error of a
* mismatch sample at typical by 0.008 % of full scale
.option rshunt=1e9

* the grid's first point is solved from a fresh operating point and the rest by continuation; under the default
* reltol of 1e-3 the high-impedance fold and trim nodes can stop millivolts from the continued solution, and with
* the bias of commit a01503c, in mismatch samples 7, 15 and 13 at typical, the first point read 1.8, 1.2 and 0.4 mV
* off (errors of 10.3 % and 6.3 % of full scale in the first two). At 1e-5 every corner and sample finds the same
* trim codes, those first points come to the continued solution, and no other point moved by more than 20 uV
.option reltol=1e-5

.control
{% for trim in trims %}
{{ parts.search(trim) }}

{% endfor %}
* grid: point k sits in lo row k / 9, and its rf index runs forth in even rows and back in odd ones
alter vrfset dc = 0
alter vloset dc = 0
dc vgrid 0 80 1
let vd = v(out_p) - v(out_n)
let point = 0
while point < 81
  let value = vd[point]
  let lo_index = floor(point / 9)
  let column = point - 9 * lo_index
  let rf_index = column + (lo_index % 2) * (8 - 2 * column)
  echo grid $&rf_index $&lo_index $&value
  let point = point + 1
end
.endc
.end
