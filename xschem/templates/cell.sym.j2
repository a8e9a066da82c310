v {xschem version={{ version }} file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
{% for port in ports if port.side == "left" %}
L 4 -100 {{ port.y }} -80 {{ port.y }} {}
{% endfor %}
{% for port in ports if port.side == "right" %}
L 4 80 {{ port.y }} 100 {{ port.y }} {}
{% endfor %}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
{% for port in ports %}
{% if port.side == "left" %}
B 5 -102.5 {{ port.y - 2.5 }} -97.5 {{ port.y + 2.5 }} {name={{ port.name }} dir={{ port.dir }}}
{% elif port.side == "right" %}
B 5 97.5 {{ port.y - 2.5 }} 102.5 {{ port.y + 2.5 }} {name={{ port.name }} dir={{ port.dir }}}
{% elif port.name == "vdd" %}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir={{ port.dir }}}
{% else %}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir={{ port.dir }}}
{% endif %}
{% endfor %}
{% for port in ports if port.side == "left" %}
T {{ port.name|braced }} -75 {{ port.y - 6 }} 0 0 0.2 0.2 {}
{% endfor %}
{% for port in ports if port.side == "right" %}
T {{ port.name|braced }} 75 {{ port.y - 6 }} 0 1 0.2 0.2 {}
{% endfor %}
T {vdd} 4 -56 0 0 0.2 0.2 {}
T {vss} 4 42 0 0 0.2 0.2 {}
T {@symname} 85 -80 0 0 0.25 0.25 {}
T {@name} 85 62 0 0 0.25 0.25 {}
T {{ notice|braced }} -80 88 0 0 0.15 0.15 {layer=7}
