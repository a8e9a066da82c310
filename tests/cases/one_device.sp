* One device at one bias, for the checks of the device tables
.lib cornerMOSlv.lib mos_{process}
.temp {temp}

vg g 0 {vg}
vd d 0 {vd}
vs s 0 0
vb b 0 {vb}
xm d g s b {model} w={w_um}u l={l_um}u ng={ng} rfmode=0

.control
set num_threads=1

* OPERATING POINT
op
let id_op = abs(@n.xm.n{model}[ids])
let gm_op = @n.xm.n{model}[gm]
let gds_op = @n.xm.n{model}[gds]
let gmb_op = @n.xm.n{model}[gmb]
let cgg_op = @n.xm.n{model}[cgg]
print id_op
print gm_op
print gds_op
print gmb_op
print cgg_op

* CAPACITANCES
* Each run drives one terminal, and a current into another terminal gives one entry of Y.
* A run's vectors go with its plot, so each is printed before the next run.
alter vg ac = 1
ac lin 1 {frequency} {frequency}
let cgg_ac = real(imag(-i(vg)) / (2 * pi * frequency))
let csg_ac = real(imag(i(vs)) / (2 * pi * frequency))
print cgg_ac
print csg_ac
alter vg ac = 0
alter vd ac = 1
ac lin 1 {frequency} {frequency}
let cgd_ac = real(imag(i(vg)) / (2 * pi * frequency))
print cgd_ac
alter vd ac = 0
alter vs ac = 1
ac lin 1 {frequency} {frequency}
let cgs_ac = real(imag(i(vg)) / (2 * pi * frequency))
print cgs_ac
alter vs ac = 0
alter vb ac = 1
ac lin 1 {frequency} {frequency}
let cgb_ac = real(imag(i(vg)) / (2 * pi * frequency))
let csb_ac = real(imag(i(vs)) / (2 * pi * frequency))
let cdb_ac = real(imag(i(vd)) / (2 * pi * frequency))
print cgb_ac
print csb_ac
print cdb_ac

* GATE RESISTANCE
* A series rg gives the gate a real part of w^2 Cgg^2 rg, well below the pole of rg Cgg.
alter vb ac = 0
alter vg ac = 1
ac lin 1 5e9 5e9
let ygg = -i(vg)
let rg_ac = real(real(ygg) / (imag(ygg) * imag(ygg)))
print rg_ac
.endc
.end
