{% extends "deck.j2" %}
{% block body %}
.include {{ netlist }}
vrail vgm 0 {{ "%.4f"|format(rail) }}
xp outp outp vgm 0 {{ cell }}
xn outn outn vgm 0 {{ cell }}

.control
op
let offset_mv = (v(outp) - v(outn)) * 1e3
let trip_v = (v(outp) + v(outn)) / 2
let current_ua = -i(vrail) * 1e6
print offset_mv trip_v current_ua
.endc
{% endblock %}
