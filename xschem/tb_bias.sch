v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bench bias: If of notch_core fed by notch_bias at the nominal and the maximum setting} 0 -320 0 0 0.3 0.3 {}
T {nset = 4} 300 -140 0 0 0.3 0.3 {}
T {nset = 7} 300 160 0 0 0.3 0.3 {}
C {devices/vsource.sym} 0 0 0 0 {name=Vdd value="\{vdd\}"}
C {devices/gnd.sym} 0 30 0 0 {name=l1 lab=GND}
C {devices/lab_pin.sym} 0 -30 0 0 {name=p1 lab=vdd}
C {devices/vsource.sym} 100 0 0 0 {name=Vnominal value=0}
C {devices/lab_pin.sym} 100 -30 0 0 {name=p2 lab=vdd}
C {devices/lab_pin.sym} 100 30 0 0 {name=p3 lab=vdd_nominal}
C {devices/vsource.sym} 200 0 0 0 {name=Vmaximum value=0}
C {devices/lab_pin.sym} 200 -30 0 0 {name=p4 lab=vdd}
C {devices/lab_pin.sym} 200 30 0 0 {name=p5 lab=vdd_maximum}
C {notch_bias.sym} 400 0 0 0 {name=xbias_nominal}
C {devices/lab_pin.sym} 300 -40 0 0 {name=p6 lab=vdd}
C {devices/lab_pin.sym} 300 0 0 0 {name=p7 lab=GND}
C {devices/lab_pin.sym} 300 40 0 0 {name=p8 lab=GND}
C {devices/lab_pin.sym} 500 0 0 1 {name=p9 lab=inotch_nominal}
C {devices/lab_pin.sym} 400 -80 0 0 {name=p10 lab=vdd}
C {devices/gnd.sym} 400 80 0 0 {name=l2 lab=GND}
C {notch_core.sym} 700 0 0 0 {name=xcore_nominal}
C {devices/lab_pin.sym} 600 -20 0 0 {name=p11 lab=vdd}
C {devices/lab_pin.sym} 600 20 0 0 {name=p12 lab=inotch_nominal}
C {devices/lab_pin.sym} 700 -80 0 0 {name=p13 lab=vdd_nominal}
C {devices/gnd.sym} 700 80 0 0 {name=l3 lab=GND}
C {notch_bias.sym} 400 300 0 0 {name=xbias_maximum}
C {devices/lab_pin.sym} 300 260 0 0 {name=p14 lab=vdd}
C {devices/lab_pin.sym} 300 300 0 0 {name=p15 lab=vdd}
C {devices/lab_pin.sym} 300 340 0 0 {name=p16 lab=vdd}
C {devices/lab_pin.sym} 500 300 0 1 {name=p17 lab=inotch_maximum}
C {devices/lab_pin.sym} 400 220 0 0 {name=p18 lab=vdd}
C {devices/gnd.sym} 400 380 0 0 {name=l4 lab=GND}
C {notch_core.sym} 700 300 0 0 {name=xcore_maximum}
C {devices/lab_pin.sym} 600 280 0 0 {name=p19 lab=vdd}
C {devices/lab_pin.sym} 600 320 0 0 {name=p20 lab=inotch_maximum}
C {devices/lab_pin.sym} 700 220 0 0 {name=p21 lab=vdd_maximum}
C {devices/gnd.sym} 700 380 0 0 {name=l5 lab=GND}
C {devices/code_shown.sym} 0 460 0 0 {name=control only_toplevel=true value="
.control
op
let if_nominal_ma = i(Vnominal) * 1000
let if_maximum_ma = i(Vmaximum) * 1000
print if_nominal_ma if_maximum_ma
.endc
"}
