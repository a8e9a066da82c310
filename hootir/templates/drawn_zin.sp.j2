* Drawn notch at {{ corner.name }}, fed by notch_bias at setting {{ setting }}
.lib {{ models }}/cornerMOSlv.lib mos_{{ corner.process }}
.lib {{ models }}/cornerRES.lib res_{{ corner.res }}
.lib {{ models }}/cornerCAP.lib cap_{{ corner.cap }}
.temp {{ corner.temp }}
.option reltol=1e-4
.include "{{ spiral_model }}"
.include "{{ notch }}"
.include "{{ generator }}"

* SUPPLY AND CHOKE
Vdd vdd 0 {{ corner.vdd }}
Vsense vdd vdut 0
Lbias vdut x 1
Iin 0 x dc 0 ac 1

* NOTCH AND ITS BIAS
xbias {{ pins }} inotch vdd 0 notch_bias
xdut x inotch vdut 0 notch

.control
op
let if_ma = i(Vsense) * 1000
print if_ma
ac lin {{ points }} {{ start_hz }} {{ stop_hz }}
wrdata {{ data }} v(x)
echo drawn_zin: done
.endc
.end
