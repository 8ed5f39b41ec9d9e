* {{ name }}: {{ device.name }} matched pair, pattern {{ pattern }}, {{ dummies }} dummies at each row end
* Written by hosprim pair from hosprim/templates/pair.spice.j2
.subckt {{ name }} DA DB GA GB S B
{%- for finger in fingers %}
X{{ finger.name }} {{ finger.drain }} {{ finger.gate }} {{ finger.source }} B {{ device.model }} w={{ w }} l={{ l }}
{%- endfor %}
.ends
