* Lumped model of the kit's inductor2 for the spirals of the sizes
* {{ notice }}
*
* L is the low-frequency inductance of the drawn spiral by a partial-inductance
* sum, fitted in d for each drawn width, spacing and turn count. Series loss is
* w L / Q with Q = {{ q }} at {{ f_ghz }} GHz and 27 C, and follows the DC
* temperature coefficient of TopMetal2. The capacitance of the metal to the
* substrate is a quadratic in d fitted to field solves of each family by
* FastCap2, split between the two ends; oxide=0 leaves it out, as an extracted
* instance does, whose netlist holds that capacitance as wiring. lead adds the
* inductance of leads drawn outside the PCell, which the project's extraction
* writes, with the loss of the same Q.
* A spiral outside every fitted range, or with m other than 1, gives an
* infinite L, which stops ngspice.
*
{% for family in families %}
* w {{ family.w }} um, s {{ family.s }} um, {{ family.turns }} turns, d {{ family.low }} to {{ family.high }} um, L within {{ family.worst }} of the sum
{% endfor %}

.subckt inductor2 la lb sub w=10u s=2.1u d=100u nr_r=1 m=1 oxide=1 lead=0
.param dum = {d * 1e6}
{% for family in families %}
.param in{{ loop.index }} = {abs(w - {{ family.w }}u) < 1n && abs(s - {{ family.s }}u) < 1n && abs(nr_r - {{ family.turns }}) < 0.5 && dum >= {{ family.low }} && dum <= {{ family.high }} ? 1 : 0}
{% endfor %}
.param known = {({% for family in families %}{{ '' if loop.first else ' + ' }}in{{ loop.index }}{% endfor %}) * (abs(m - 1) < 1e-9 ? 1 : 0)}
.param lfit = {{ '{' }}{% for family in families %}{{ '' if loop.first else ' + ' }}in{{ loop.index }} * ({{ family.l2 }} * dum * dum + {{ family.l1 }} * dum + {{ family.l0 }}){% endfor %}{{ '}' }}
.param cfit = {{ '{' }}{% for family in families %}{{ '' if loop.first else ' + ' }}in{{ loop.index }} * ({{ family.c2 }} * dum * dum + {{ family.c1 }} * dum + {{ family.c0 }}){% endfor %}{{ '}' }}
.param lh = {lfit / known + lead}
.param rs = {2 * 3.141592653589793 * {{ f_hz }} * lh / {{ q }}}
L1 la mid {lh}
R1 mid lb {rs} tc1={{ tc1 }}
C1 la sub {oxide * cfit / 2}
C2 lb sub {oxide * cfit / 2}
.ends
