* Device tables of {{ models | join(' and ') }}, corner {{ corner.name }}
.lib cornerMOSlv.lib mos_{{ corner.process }}
.temp {{ corner.temp }}
.option filetype=binary

* BIAS
* The pmos sets see the mirror image of the nmos bias, so every voltage is a magnitude.
vgn gn 0 0
vdn dn 0 0
egp gp 0 gn 0 -1
edp dp 0 dn 0 -1
{% for vsb in vsb_values %}
vbn{{ loop.index0 }} bn{{ loop.index0 }} 0 {{ '-' if vsb != '0' }}{{ vsb }}
vbp{{ loop.index0 }} bp{{ loop.index0 }} 0 {{ vsb }}
{% endfor %}

* DEVICES
* Each set is one length and one Vsb, drawn three times, with the AC source on the gate,
* the drain or the bulk. The source column of Y follows from the other three.
{% for set in sets %}
{% for excited in 'gdb' %}
{% for terminal in 'gdsb' %}
v{{ terminal }}{{ set.index }}{{ excited }} {{ terminal }}{{ set.index }}{{ excited }} {{ set.bias[terminal] }} dc 0{% if terminal == excited %} ac 1{% endif %}

{% endfor %}
x{{ set.index }}{{ excited }} d{{ set.index }}{{ excited }} g{{ set.index }}{{ excited }} s{{ set.index }}{{ excited }} b{{ set.index }}{{ excited }} {{ set.model }} w={{ form.w }} l={{ set.l }} ng={{ form.ng }} rfmode={{ form.rfmode }}
{% endfor %}
{% endfor %}

* SAVED
* Reading a model parameter costs about as much as a model evaluation, so each point saves
* only the drain current and its noise parameters, and a few sets prove the bias.
{% for set in sets %}
.save{% for excited in 'gdb' %}{% for terminal in 'gdb' %} i(v{{ terminal }}{{ set.index }}{{ excited }}){% endfor %}{% endfor %}

.save{% for parameter in parameters %} @n.x{{ set.index }}g.n{{ set.model }}[{{ parameter }}]{% endfor %}

{% endfor %}
{% for set in sets if set.proves_bias %}
.save{% for parameter in bias_parameters %} @n.x{{ set.index }}g.n{{ set.model }}[{{ parameter }}]{% endfor %}

{% endfor %}

.control
set num_threads=1
set appendwrite

* GATE RESISTANCE
* It depends on geometry and temperature only, so one operating point gives it.
op
{% for set in sets %}
let rg_{{ set.index }} = @n.x{{ set.index }}g.n{{ set.model }}[rg]
{% endfor %}
write {{ raw }}{% for set in sets %} rg_{{ set.index }}{% endfor %}

destroy all

* SWEEP
foreach vds {{ vds_values | join(' ') }}
  alter vdn dc = $vds
  foreach vgs {{ vgs_values | join(' ') }}
    alter vgn dc = $vgs
    ac lin 1 {{ frequency }} {{ frequency }}
    write {{ raw }}
    destroy all
  end
end
.endc
.end
