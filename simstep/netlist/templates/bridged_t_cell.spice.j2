{% import "parts.j2" as part with context -%}
{% if header %}{% include "generated.spice.j2" %}{% endif %}
* {{ name }}: {{ title }}, {{ cell.step_db }} dB
.subckt {{ name }} rfin rfout c cb vdd vss

* BYPASS SWITCH
{{ part.switch(switches.Sb) }}

* PAD SWITCH AND BRIDGE
{{ part.switch(switches.Sa) }}
{{ part.array(arrays.Rb) }}

* ARMS
{{ part.array(arrays.Ra1) }}
{{ part.array(arrays.Ra2) }}

* SHUNT ARM
{{ part.array(arrays.Rsh) }}
{{ part.switch(switches.Ssh1) }}
{% if cell.correction %}
{{ part.correction(corrections["1"]) }}
{% endif %}
.ends {{ name }}
