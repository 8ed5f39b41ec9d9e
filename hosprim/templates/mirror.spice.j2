* {{ name }}: {{ device.name }} current mirror {{ ratio }} in {{ rows }} row{{ "s" if rows > 1 else "" }}, {{ dummies }} dumm{{ "y" if dummies == 1 else "ies" }} at each row end
* Written by hosprim mirror from hosprim/templates/mirror.spice.j2
.subckt {{ name }} {{ ports | join(" ") }}
{%- for finger in fingers %}
X{{ finger.name }} {{ finger.drain }} {{ finger.gate }} {{ finger.source }} B {{ device.model }} w={{ w }} l={{ l }}
{%- endfor %}
.ends
