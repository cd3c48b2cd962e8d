{% import "parts.j2" as part with context -%}
{% if header %}{% include "generated.spice.j2" %}{% endif %}
* {{ name }}: {{ title }}, {{ cell.step_db }} dB
.subckt {{ name }} rfin rfout c cb vdd vss

* BYPASS SWITCH
{{ part.switch(switches.Sb) }}

* PAD SWITCH AND SERIES ARMS
{{ part.switch(switches.Sa) }}
{{ part.array(arrays.R1a) }}
{{ part.array(arrays.R1b) }}

* SHUNT ARM
{{ part.array(arrays.R2) }}
{{ part.switch(switches.Ssh1) }}
{% if cell.correction %}
{{ part.correction(corrections["1"]) }}
{% endif %}
.ends {{ name }}
