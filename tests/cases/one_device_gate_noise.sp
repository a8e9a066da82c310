* Noise parameters of one device at its operating point
.lib cornerMOSlv.lib mos_{process}
.temp {temp}

vg g 0 {vg}
vd d 0 {vd}
vb b 0 {vb}
xm d g 0 b {model} w={w_um}u l={l_um}u ng={ng} rfmode=0

.control
set num_threads=1
op
let sid_op = @n.xm.n{model}[sid]
let sig_op = @n.xm.n{model}[sig]
let cigid_op = @n.xm.n{model}[cigid]
print sid_op
print sig_op
print cigid_op
.endc
.end
