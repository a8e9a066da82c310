* Noise of one device driven from a source of {r_ohm} ohm and {x_ohm} ohm of reactance
.lib cornerMOSlv.lib mos_{process}
.temp {temp}

* SOURCE
vsource in 0 dc 0 ac 1
rsource in series {r_ohm}
{reactance}

* DEVICE
* The gate takes its bias through an ideal choke of 1 H, which is open at the test frequency.
vgate bias 0 {vg}
lchoke bias g 1
vdrain supply 0 {vd}
vsense supply d 0
xm d g 0 0 {model} w={w_um}u l={l_um}u ng={ng} rfmode=0

* OUTPUT
* The drain current into AC ground, copied onto a noiseless 1 ohm resistor
fsense 0 out vsense 1
rout out 0 1 noisy=0

.control
set num_threads=1
noise v(out) vsource lin 1 {frequency} {frequency}
setplot noise1
let input_noise = inoise_spectrum
print input_noise
.endc
.end
