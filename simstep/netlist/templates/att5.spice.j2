{% include "generated.spice.j2" %}
{% for text in cells %}
{{ text }}
{% endfor %}
* att5: {{ stages | length }} cells from rfin to rfout
.subckt att5 {{ ports }}
{% for stage in stages %}
X{{ stage.name }} {{ stage.a }} {{ stage.b }} c{{ stage.bit }} c{{ stage.bit }}b vdd vss {{ stage.name }}
{% endfor %}
.ends att5
