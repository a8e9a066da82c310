v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bench core: impedance into the gate of Mn at 4.25 GHz with If from notch_bias through the mirror} 0 -320 0 0 0.3 0.3 {}
C {devices/vsource.sym} 0 0 0 0 {name=Vdd value="\{vdd\}"}
C {devices/gnd.sym} 0 30 0 0 {name=l1 lab=GND}
C {devices/lab_pin.sym} 0 -30 0 0 {name=p1 lab=vdd}
C {devices/vsource.sym} 100 0 0 0 {name=Vsense value=0}
C {devices/lab_pin.sym} 100 -30 0 0 {name=p2 lab=vdd}
C {devices/lab_pin.sym} 100 30 0 0 {name=p3 lab=vdut}
T {nset = 4, the nominal setting} 600 -100 0 0 0.3 0.3 {}
C {notch_bias.sym} 700 0 0 0 {name=xbias}
C {devices/lab_pin.sym} 600 -40 0 0 {name=p4 lab=vdd}
C {devices/lab_pin.sym} 600 0 0 0 {name=p5 lab=GND}
C {devices/lab_pin.sym} 600 40 0 0 {name=p12 lab=GND}
C {devices/lab_pin.sym} 800 0 0 1 {name=p13 lab=inotch}
C {devices/lab_pin.sym} 700 -80 0 0 {name=p14 lab=vdd}
C {devices/gnd.sym} 700 80 0 0 {name=l4 lab=GND}
C {devices/ind.sym} 300 -150 0 0 {name=Lbias value=1 m=1}
C {devices/lab_pin.sym} 300 -180 0 0 {name=p6 lab=vdd}
C {devices/lab_pin.sym} 300 -120 0 0 {name=p7 lab=gate}
C {devices/isource.sym} 500 -150 0 0 {name=Iin value="dc 0 ac 1"}
C {devices/gnd.sym} 500 -180 2 0 {name=l2 lab=GND}
C {devices/lab_pin.sym} 500 -120 0 0 {name=p8 lab=gate}
C {notch_core.sym} 400 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 300 -20 0 0 {name=p9 lab=gate}
C {devices/lab_pin.sym} 300 20 0 0 {name=p10 lab=inotch}
C {devices/lab_pin.sym} 400 -80 0 0 {name=p11 lab=vdut}
C {devices/gnd.sym} 400 80 0 0 {name=l3 lab=GND}
C {devices/code_shown.sym} 0 120 0 0 {name=control only_toplevel=true value="
.control
op
let if_ma = i(Vsense) * 1000
print if_ma
ac lin 1 4.25e9 4.25e9
let rgate_ohm = real(v(gate))
let xgate_ohm = imag(v(gate))
print rgate_ohm xgate_ohm
.endc
"}
