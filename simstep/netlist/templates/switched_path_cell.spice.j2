{% import "parts.j2" as part with context -%}
{% if header %}{% include "generated.spice.j2" %}{% endif %}
* {{ name }}: {{ title }}, {{ cell.step_db }} dB
.subckt {{ name }} rfin rfout c cb vdd vss

* BYPASS SWITCH
{{ part.switch(switches.Sb) }}

* PAD SWITCHES
{{ part.switch(switches.Sa1) }}
{{ part.switch(switches.Sa2) }}

* FIXED PI PAD
{{ part.array(arrays.Rs) }}
{{ part.array(arrays.Rp1) }}
{{ part.array(arrays.Rp2) }}
.ends {{ name }}
