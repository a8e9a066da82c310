v {xschem version={{ version }} file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {{ cell|braced }} -440 -360 0 0 0.6 0.6 {}
T {{ notice|braced }} -440 -310 0 0 0.4 0.4 {layer=7}
T {{ origin|braced }} -440 -270 0 0 0.3 0.3 {}
{# PORTS #}
{% for port in ports %}
C {{ port.symbol|braced }} -360 {{ -160 + 40 * loop.index0 }} 0 0 {name=p{{ loop.index }} lab={{ port.name }}}
{% endfor %}
{# DEVICES #}
{% for group in groups %}
T {{ group.caption|braced }} -40 {{ group.y - 90 }} 0 0 0.3 0.3 {}
{% for instance in group.instances %}
C {{ instance.symbol|braced }} {{ instance.x }} {{ instance.y }} 0 0 {{ instance.attributes|braced }}
{% endfor %}
{% endfor %}
{# NET LABELS #}
{% set counter = namespace(index=0) %}
{% for group in groups %}
{% for instance in group.instances %}
{% for x, y, net, right in instance.labels %}
{% set counter.index = counter.index + 1 %}
C {lab_pin.sym} {{ x }} {{ y }} 0 {{ 1 if right else 0 }} {name=l{{ counter.index }} sig_type=std_logic lab={{ net }}}
{% endfor %}
{% endfor %}
{% endfor %}
