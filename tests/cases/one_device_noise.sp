* Drain noise of one device through a noiseless 1 ohm sense resistor
.lib cornerMOSlv.lib mos_{process}
.temp {temp}

vg g 0 dc {vg} ac 1
vd dd 0 {vd}
rsense dd d 1 noisy=0
vs s 0 0
vb b 0 {vb}
xm d g s b {model} w={w_um}u l={l_um}u ng={ng} rfmode=0

.control
set num_threads=1
op
let sid_op = @n.xm.n{model}[sid]
print sid_op
* 1 GHz is far above the flicker corner and far below the pole of Cdd and 1 ohm
noise v(dd,d) vg lin 2 1e9 1.01e9
setplot noise1
let sid_noise = real(onoise_spectrum[0]) ^ 2
print sid_noise
.endc
.end
