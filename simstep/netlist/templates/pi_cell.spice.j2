{% import kit ~ "/devices.j2" as device -%}
* {{ name }}: switched pi, {{ cell.step_db }} dB
.subckt {{ name }} rfin rfout c cb vdd vss

* BYPASS SWITCH
{{ device.switch("Sb", "rfin", "gb", "rfout", "bb", cell.w_bypass, nf.bypass, l) }}
{{ device.bias_resistor("Rgb", "cb", "gb", "vss", bias.r_gate_l) }}
{{ device.bias_resistor("Rbb", "bb", "vss", "vss", bias.r_body_l) }}
{{ device.bias_resistor("Rwb", "wb", "vdd", "vss", bias.r_well_l) }}

* PAD SWITCH AND SERIES ARRAY
{{ device.switch("Sa", "rfin", "ga", "na", "ba", cell.w_pad, nf.pad, l) }}
{{ device.bias_resistor("Rga", "c", "ga", "vss", bias.r_gate_l) }}
{{ device.bias_resistor("Rba", "ba", "vss", "vss", bias.r_body_l) }}
{{ device.bias_resistor("Rwa", "wa", "vdd", "vss", bias.r_well_l) }}
{% for segment in series_array %}
{{ device.rf_resistor(segment.name, segment.a, segment.b, "vss", cell.segment_l) }}
{% endfor %}
{% for side in ("1", "2") %}
{% set port = "rfin" if side == "1" else "rfout" %}

* SHUNT ARM {{ side }}
{% for segment in shunt_arrays[side] %}
{{ device.rf_resistor(segment.name, segment.a, segment.b, "vss", cell.segment_l) }}
{% endfor %}
{{ device.switch("Ssh" ~ side, "p" ~ side, "gs" ~ side, "vss", "bs" ~ side, cell.w_shunt, nf.shunt, l) }}
{{ device.bias_resistor("Rgs" ~ side, "c", "gs" ~ side, "vss", bias.r_gate_l) }}
{{ device.bias_resistor("Rbs" ~ side, "bs" ~ side, "vss", "vss", bias.r_body_l) }}
{{ device.bias_resistor("Rws" ~ side, "ws" ~ side, "vdd", "vss", bias.r_well_l) }}
{% if cell.correction %}
{{ device.capacitor("Cx" ~ side, port, "gc" ~ side, "bc" ~ side, capacitor.w, capacitor.fingers, capacitor.l) }}
{{ device.capacitor("Cy" ~ side, "p" ~ side, "gc" ~ side, "bc" ~ side, capacitor.w, capacitor.fingers, capacitor.l) }}
{{ device.bias_resistor("Rgc" ~ side, "vdd", "gc" ~ side, "vss", bias.r_cap_l) }}
{{ device.bias_resistor("Rbc" ~ side, "bc" ~ side, "vss", "vss", bias.r_body_l) }}
{{ device.bias_resistor("Rwc" ~ side, "wc" ~ side, "vdd", "vss", bias.r_well_l) }}
{% endif %}
{% endfor %}
.ends {{ name }}
