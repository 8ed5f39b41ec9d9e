# Drawn-layout checks for {{ cells[-1][0] }}, written by hosprim
kind = "analog"
kit = "sky130"
{% for name, process, temp in corners %}
[[corner]]
name = "{{ name }}"
process = "{{ process }}"
vdd = 1.8
temp = {{ temp }}
{% endfor %}
{%- for name, layout, schematic in cells %}
[[cell]]
name = "{{ name }}"
layout = "{{ layout }}"
schematic = "{{ schematic }}"
parasitics = "rc"
{% endfor %}
