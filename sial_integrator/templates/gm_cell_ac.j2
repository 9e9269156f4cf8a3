{% extends "deck.j2" %}
{% block body %}
.include {{ netlist }}
vrail vgm 0 {{ corner.vdd }}
xdut in out vgm 0 {{ cell }}
* self-biased through lfb at DC; in and out each driven or shorted by a source at AC
lfb out fb 1
vin in fb dc 0 ac 0
cfb fb 0 1
vout out ob dc 0 ac 0
cob ob 0 1

.control
{% for name, rail in points.items() %}
alter vrail dc = {{ "%.6f"|format(rail) }}
op
let {{ name }}_trip = v(out)
let {{ name }}_current = -i(vrail)
print {{ name }}_trip {{ name }}_current
alter vin acmag = 1
alter vout acmag = 0
ac lin 1 {{ frequency }} {{ frequency }}
let {{ name }}_gm = -real(i(vout))
let {{ name }}_cin = abs(imag(i(vin))) / (2 * pi * {{ frequency }})
print {{ name }}_gm {{ name }}_cin
alter vin acmag = 0
alter vout acmag = 1
ac lin 1 {{ frequency }} {{ frequency }}
let {{ name }}_gds = -real(i(vout))
let {{ name }}_cout = abs(imag(i(vout))) / (2 * pi * {{ frequency }})
print {{ name }}_gds {{ name }}_cout
{% endfor %}
.endc
{% endblock %}
