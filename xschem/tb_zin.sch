v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bench zin: impedance into node X of the notch from 3.5 to 8 GHz, If from notch_bias through the mirror} 0 -320 0 0 0.3 0.3 {}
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
C {devices/lab_pin.sym} 300 -180 0 0 {name=p6 lab=vdut}
C {devices/lab_pin.sym} 300 -120 0 0 {name=p7 lab=x}
C {devices/isource.sym} 500 -150 0 0 {name=Iin value="dc 0 ac 1"}
C {devices/gnd.sym} 500 -180 2 0 {name=l2 lab=GND}
C {devices/lab_pin.sym} 500 -120 0 0 {name=p8 lab=x}
C {notch.sym} 400 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 300 -20 0 0 {name=p9 lab=x}
C {devices/lab_pin.sym} 300 20 0 0 {name=p10 lab=inotch}
C {devices/lab_pin.sym} 400 -80 0 0 {name=p11 lab=vdut}
C {devices/gnd.sym} 400 80 0 0 {name=l3 lab=GND}
C {devices/code_shown.sym} 0 120 0 0 {name=control only_toplevel=true value="
.control
op
let if_ma = i(Vsense) * 1000
print if_ma
ac lin 4501 3.5e9 8e9
let step = 1e6
let last = length(frequency) - 1
let zsq = real(v(x)) * real(v(x)) + imag(v(x)) * imag(v(x))
let ysq = 1 / zsq
meas ac f_grid_zero min_at zsq from=3.5e9 to=8e9
meas ac f_grid_pole max_at zsq from=3.5e9 to=8e9
* Parabolas through the three grid points about each extreme; |Z|^2 is one near the null
* and 1/|Z|^2 near the pole. An extreme at an end of the sweep has no such parabola, so
* its figures are not printed.
let k = floor((f_grid_zero - 3.5e9) / step + 0.5)
if k < 1 | k > last - 1
  echo zin: the least impedance lies at an end of the sweep, so no null is printed
else
  let low = zsq[k - 1]
  let mid = zsq[k]
  let high = zsq[k + 1]
  let shift = 0.5 * (low - high) / (low - 2 * mid + high)
  let f_zero_mhz = (f_grid_zero + shift * step) / 1e6
  let near = k + floor(shift)
  let part = shift - floor(shift)
  let r_zero_ohm = real(v(x)[near]) + part * (real(v(x)[near + 1]) - real(v(x)[near]))
  print f_zero_mhz
  print r_zero_ohm
end
let k = floor((f_grid_pole - 3.5e9) / step + 0.5)
if k < 1 | k > last - 1
  echo zin: the greatest impedance lies at an end of the sweep, so no pole is printed
else
  let low = ysq[k - 1]
  let mid = ysq[k]
  let high = ysq[k + 1]
  let shift = 0.5 * (low - high) / (low - 2 * mid + high)
  let f_pole_mhz = (f_grid_pole + shift * step) / 1e6
  print f_pole_mhz
end
.endc
"}
