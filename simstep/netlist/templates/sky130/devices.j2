{% macro switch(name, d, g, s, b, w, nf, l, junction) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__nfet_01v8 w={{ w }} l={{ l }} nf={{ nf }} ad={{ junction["ad"] }} as={{ junction["as"] }} pd={{ junction["pd"] }} ps={{ junction["ps"] }}
{%- endmacro %}
{% macro capacitor(name, plate, g, b, w, nf, l, junction) -%}
X{{ name }} {{ plate }} {{ g }} {{ plate }} {{ b }} sky130_fd_pr__nfet_01v8 w={{ w }} l={{ l }} nf={{ nf }} ad={{ junction["ad"] }} as={{ junction["as"] }} pd={{ junction["pd"] }} ps={{ junction["ps"] }}
{%- endmacro %}
{% macro rf_resistor(name, a, b, sub, l) -%}
X{{ name }} {{ a }} {{ b }} {{ sub }} sky130_fd_pr__res_high_po_5p73 l={{ l }}
{%- endmacro %}
{% macro bias_resistor(name, a, b, sub, l) -%}
X{{ name }} {{ a }} {{ b }} {{ sub }} sky130_fd_pr__res_xhigh_po_0p35 l={{ l }}
{%- endmacro %}
