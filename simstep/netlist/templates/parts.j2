{% import kit ~ "/devices.j2" as device %}
{% macro switch(one) -%}
{{ device.switch(one.name, one.d, one.gate, one.s, one.body, one.w, one.nf, l, one.junction) }}
{{ device.bias_resistor("Rg" ~ one.tag, one.feed, one.gate, "vss", bias.r_gate_l) }}
{{ device.bias_resistor("Rb" ~ one.tag, one.body, "vss", "vss", bias.r_body_l) }}
{{ device.bias_resistor("Rw" ~ one.tag, one.well, "vdd", "vss", bias.r_well_l) }}
{%- endmacro %}
{% macro array(segments) -%}
{% for segment in segments %}
{{ device.rf_resistor(segment.name, segment.a, segment.b, "vss", cell.segment_l) }}{{ "\n" if not loop.last else "" }}
{%- endfor %}
{%- endmacro %}
{% macro correction(pair) -%}
{{ device.capacitor("Cx" ~ pair.side, pair.x, "gc" ~ pair.side, "bc" ~ pair.side, capacitor.w, capacitor.fingers, capacitor.l, capacitor.junction) }}
{{ device.capacitor("Cy" ~ pair.side, pair.y, "gc" ~ pair.side, "bc" ~ pair.side, capacitor.w, capacitor.fingers, capacitor.l, capacitor.junction) }}
{{ device.bias_resistor("Rgc" ~ pair.side, "vdd", "gc" ~ pair.side, "vss", bias.r_cap_l) }}
{{ device.bias_resistor("Rbc" ~ pair.side, "bc" ~ pair.side, "vss", "vss", bias.r_body_l) }}
{{ device.bias_resistor("Rwc" ~ pair.side, "wc" ~ pair.side, "vdd", "vss", bias.r_well_l) }}
{%- endmacro %}
