{% import "multiplier.j2" as parts with context -%}
* multiplier_grid: the multiplier's trims set from the sign of its output, then its 9 by 9 DC grid
{{ generated }}
{{ parts.cell(core=False) }}

* a trim bit that is off leaves its mirror's source floating, and the sweeps that switch bits on and off then
* fall back to gmin stepping; 1 GOhm from every node to ground halves the iterations, and moved the error of a
* mismatch sample at typical by 0.008 % of full scale
.option rshunt=1e9

* the grid's first point is solved from a fresh operating point and the rest by continuation; under the default
* reltol of 1e-3 the high-impedance fold and trim nodes stopped the first point millivolts from the continued
* solution, up to 10 % of full scale in a mismatch sample (doc/multiplier.rst)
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
