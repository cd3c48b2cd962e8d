{% import "parts.j2" as part with context -%}
{% if header %}{% include "generated.spice.j2" %}{% endif %}
* {{ name }}: {{ title }}, {{ cell.step_db }} dB
.subckt {{ name }} rfin rfout c cb vdd vss

* BYPASS SWITCH
{{ part.switch(switches.Sb) }}

{% if arrays.Rs is defined %}
* PAD SWITCH AND SERIES ARRAY
{{ part.switch(switches.Sa) }}
{{ part.array(arrays.Rs) }}
{% else %}
* PAD SWITCH, THE SERIES ARM
{{ part.switch(switches.Sa) }}
{% endif %}
{% for side in ("1", "2") %}

* SHUNT ARM {{ side }}
{{ part.array(arrays["Rp" ~ side]) }}
{{ part.switch(switches["Ssh" ~ side]) }}
{% if cell.correction %}
{{ part.correction(corrections[side]) }}
{% endif %}
{% endfor %}
.ends {{ name }}
