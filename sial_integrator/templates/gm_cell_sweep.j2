{% extends "deck.j2" %}
{% block body %}
.include {{ netlist }}
vrail vgm 0 {{ rail_stop }}
xdut out out vgm 0 {{ cell }}

.control
set wr_singlescale
set wr_vecnames
save all {% for device in devices %}{{ device }}[gm] {{ device }}[gds] {{ device }}[cgg] {% endfor %}

dc vrail {{ rail_start }} {{ rail_stop }} {{ rail_step }}
let gm = {% for device in devices %}{{ device }}[gm]{{ " + " if not loop.last }}{% endfor %}

let gds = {% for device in devices %}{{ device }}[gds]{{ " + " if not loop.last }}{% endfor %}

let cgg_model = {% for device in devices %}{{ device }}[cgg]{{ " + " if not loop.last }}{% endfor %}

let current = -i(vrail)
let trip = v(out)
wrdata sweep.data gm gds current trip cgg_model
let points = length(gm)
print points
.endc
{% endblock %}
