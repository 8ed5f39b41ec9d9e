* {{ name }}: {{ inner }} inside a {{ kind }} guard ring on {{ ring_net }}
* Written by hosprim ring from hosprim/templates/ring.spice.j2
.subckt {{ name }} {{ ports | join(" ") }}
X1 {{ inner_ports | join(" ") }} {{ inner }}
.ends
