{% extends "deck.j2" %}
{% block body %}
{% for path in netlists %}
.include {{ path }}
{% endfor %}
{% for name, value in params.items() %}
.param {{ name }}={{ value }}
{% endfor %}
{{ bench }}
{% endblock %}
