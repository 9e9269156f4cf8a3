* {{ title }} at {{ corner }}
{% for line in models %}
{{ line }}
{% endfor %}
.option seed={{ seed }}
.temp {{ corner.temp }}
.param vdd={{ corner.vdd }}
{% for name, value in corner.params %}
.param {{ name }}={{ value }}
{% endfor %}

{% block body %}{% endblock %}
.end
