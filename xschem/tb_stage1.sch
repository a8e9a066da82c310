v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bench stage1: input match, noise figure into node X and drain currents of M1 and M2 at 5.25 GHz, with the notch at the nominal setting and the first cut of the interstage path} 0 -320 0 0 0.3 0.3 {}
C {devices/vsource.sym} 0 0 0 0 {name=Vdd value="\{vdd\}"}
C {devices/gnd.sym} 0 30 0 0 {name=l1 lab=GND}
C {devices/lab_pin.sym} 0 -30 0 0 {name=p1 lab=vdd}
C {devices/vsource.sym} 100 0 0 0 {name=Vsense1 value=0}
C {devices/lab_pin.sym} 100 -30 0 0 {name=p2 lab=vdd}
C {devices/lab_pin.sym} 100 30 0 0 {name=p3 lab=vdd_stage1}
C {devices/vsource.sym} 200 0 0 0 {name=Vsense2 value=0}
C {devices/lab_pin.sym} 200 -30 0 0 {name=p4 lab=vdd}
C {devices/lab_pin.sym} 200 30 0 0 {name=p5 lab=d3}
C {devices/vsource.sym} 300 0 0 0 {name=Vb1 value=0.55}
C {devices/lab_pin.sym} 300 -30 0 0 {name=p6 lab=vb1}
C {devices/gnd.sym} 300 30 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} 400 0 0 0 {name=Vb2 value=0.55}
C {devices/lab_pin.sym} 400 -30 0 0 {name=p7 lab=vb2}
C {devices/gnd.sym} 400 30 0 0 {name=l3 lab=GND}
T {50 ohm port without noise, whose noise at 290 K the control block adds} 0 140 0 0 0.3 0.3 {}
C {devices/vsource.sym} 0 300 0 0 {name=Vport value="dc 0 ac 1"}
C {devices/lab_pin.sym} 0 270 0 0 {name=p8 lab=emf}
C {devices/gnd.sym} 0 330 0 0 {name=l4 lab=GND}
C {devices/res.sym} 100 300 0 0 {name=Rport value="50 noisy=0" m=1}
C {devices/lab_pin.sym} 100 270 0 0 {name=p9 lab=emf}
C {devices/lab_pin.sym} 100 330 0 0 {name=p10 lab=rfin}
C {stage1.sym} 400 300 0 0 {name=xdut}
C {devices/lab_pin.sym} 300 280 0 0 {name=p11 lab=rfin}
C {devices/lab_pin.sym} 300 320 0 0 {name=p12 lab=vb1}
C {devices/lab_pin.sym} 500 300 0 1 {name=p13 lab=x}
C {devices/lab_pin.sym} 400 220 0 0 {name=p14 lab=vdd_stage1}
C {devices/gnd.sym} 400 380 0 0 {name=l5 lab=GND}
C {notch.sym} 700 300 0 0 {name=xnotch}
C {devices/lab_pin.sym} 600 280 0 0 {name=p15 lab=x}
C {devices/lab_pin.sym} 600 320 0 0 {name=p16 lab=inotch}
C {devices/lab_pin.sym} 700 220 0 0 {name=p17 lab=vdd}
C {devices/gnd.sym} 700 380 0 0 {name=l6 lab=GND}
T {nset = 4, the nominal setting} 900 200 0 0 0.3 0.3 {}
C {notch_bias.sym} 1000 300 0 0 {name=xbias}
C {devices/lab_pin.sym} 900 260 0 0 {name=p18 lab=vdd}
C {devices/lab_pin.sym} 900 300 0 0 {name=p19 lab=GND}
C {devices/lab_pin.sym} 900 340 0 0 {name=p20 lab=GND}
C {devices/lab_pin.sym} 1100 300 0 1 {name=p21 lab=inotch}
C {devices/lab_pin.sym} 1000 220 0 0 {name=p22 lab=vdd}
C {devices/gnd.sym} 1000 380 0 0 {name=l7 lab=GND}
T {First cut of the interstage path: Lc with its loss at Q = 10, Cc, and M2 under its cascode M3} 0 480 0 0 0.3 0.3 {}
C {devices/ind.sym} 0 600 0 0 {name=Lc value="\{lc\}" m=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=p23 lab=x}
C {devices/lab_pin.sym} 0 630 0 0 {name=p24 lab=lc_loss}
C {devices/res.sym} 100 600 0 0 {name=Rc value="\{rc\} tc1=3.8e-3" m=1}
C {devices/lab_pin.sym} 100 570 0 0 {name=p25 lab=lc_loss}
C {devices/lab_pin.sym} 100 630 0 0 {name=p26 lab=lc_end}
C {devices/capa.sym} 200 600 0 0 {name=Cc value="\{cc\}" m=1}
C {devices/lab_pin.sym} 200 570 0 0 {name=p27 lab=lc_end}
C {devices/lab_pin.sym} 200 630 0 0 {name=p28 lab=g2}
C {devices/res.sym} 300 600 0 0 {name=Rb2 value=5k m=1}
C {devices/lab_pin.sym} 300 570 0 0 {name=p29 lab=vb2}
C {devices/lab_pin.sym} 300 630 0 0 {name=p30 lab=g2}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=M2
l=0.13u
w=150u
ng=75
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 570 0 1 {name=p31 lab=d2}
C {devices/lab_pin.sym} 480 600 0 0 {name=p32 lab=g2}
C {devices/lab_pin.sym} 520 630 0 1 {name=p33 lab=GND}
C {devices/lab_pin.sym} 520 600 0 1 {name=p34 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=M3
l=0.13u
w=150u
ng=75
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 570 0 1 {name=p35 lab=d3}
C {devices/lab_pin.sym} 680 600 0 0 {name=p36 lab=vdd}
C {devices/lab_pin.sym} 720 630 0 1 {name=p37 lab=d2}
C {devices/lab_pin.sym} 720 600 0 1 {name=p38 lab=GND}
C {devices/code_shown.sym} 0 720 0 0 {name=parameters only_toplevel=true value="
* Lc and Cc of hootir.nodex.Chain at tt: Cc is cc_ratio times the gate capacitance of
* the cascoded M2 (184.8 fF), and Lc tunes Cc in series with that capacitance to 5.25 GHz.
* Rc is the loss of Lc at Q = 10 and 27 C, and its tc1 is that of TopMetal2.
.param lc=5.471e-9 cc=1.848e-12 qc=10
.param rc=2*3.141592653589793*5.25e9*lc/qc
"}
C {devices/code_shown.sym} 0 880 0 0 {name=control only_toplevel=true value="
.control
* DRAIN CURRENTS
* Each of Vb1 and Vb2 follows a secant on the logarithm of its drain current, so that
* weak and strong inversion converge alike. A step is at most 0.1 V, and a source whose
* current has settled is held.
let id1_target = 3.0e-3
let id2_target = 3.0e-3
let tolerance = 1e-3
let most = 0.1
let vb1_now = 0.55
let vb2_now = 0.55
let vb1_last = 0
let vb2_last = 0
let log1_last = 0
let log2_last = 0
let steps = 0
let settled = 0
repeat 30
  alter Vb1 dc = $&vb1_now
  alter Vb2 dc = $&vb2_now
  op
  let steps = steps + 1
  let id1 = i(Vsense1)
  let id2 = i(Vsense2)
  let error1 = abs(id1 / id1_target - 1)
  let error2 = abs(id2 / id2_target - 1)
  if error1 le tolerance & error2 le tolerance
    let settled = 1
    break
  end
  let log1 = ln(id1 * (id1 gt 1e-12) + 1e-12 * (id1 le 1e-12))
  let toward1 = ln(id1_target) - log1
  let step1 = 0.05 * ((toward1 gt 0) - (toward1 lt 0))
  if steps gt 1 & abs(vb1_now - vb1_last) gt 1e-9 & abs(log1 - log1_last) gt 1e-9
    let step1 = toward1 * (vb1_now - vb1_last) / (log1 - log1_last)
  end
  let step1 = step1 * (abs(step1) le most) + most * ((step1 gt 0) - (step1 lt 0)) * (abs(step1) gt most)
  let step1 = step1 * (error1 gt tolerance)
  let vb1_last = vb1_now
  let log1_last = log1
  let vb1_now = vb1_now + step1
  let log2 = ln(id2 * (id2 gt 1e-12) + 1e-12 * (id2 le 1e-12))
  let toward2 = ln(id2_target) - log2
  let step2 = 0.05 * ((toward2 gt 0) - (toward2 lt 0))
  if steps gt 1 & abs(vb2_now - vb2_last) gt 1e-9 & abs(log2 - log2_last) gt 1e-9
    let step2 = toward2 * (vb2_now - vb2_last) / (log2 - log2_last)
  end
  let step2 = step2 * (abs(step2) le most) + most * ((step2 gt 0) - (step2 lt 0)) * (abs(step2) gt most)
  let step2 = step2 * (error2 gt tolerance)
  let vb2_last = vb2_now
  let log2_last = log2
  let vb2_now = vb2_now + step2
end
if settled eq 0
  echo stage1: the drain currents of M1 and M2 are not within 0.1 % of their targets after 30 steps so no figure is printed
else
  let id1_ma = id1 * 1000
  let id2_ma = id2 * 1000
  let vb1_v = vb1_now
  let vb2_v = vb2_now
  let servo_steps = steps
  print id1_ma id2_ma vb1_v vb2_v servo_steps

* INPUT MATCH
  ac lin 1 5.25e9 5.25e9
  let zin = v(rfin) / (-i(Vport))
  let zin_re_ohm = real(zin)
  let zin_im_ohm = imag(zin)
  let s11_db = db((zin - 50) / (zin + 50))
  print s11_db zin_re_ohm zin_im_ohm

* NOISE FIGURE INTO NODE X
* ngspice evaluates the noise of a resistor given temp= at that temperature in kelvin
* plus tnom in Celsius (317 K for 16.85 C), so the port resistor is noiseless and its
* noise at 290 K, 4 k 290 50 V^2/Hz referred to the EMF, is added here.
  noise v(x) Vport lin 1 5.25e9 5.25e9
  let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
  print nf_db
end
.endc
"}
