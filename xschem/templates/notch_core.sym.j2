v {xschem version={{ version }} file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=gate dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=inotch dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {gate} -75 -26 0 0 0.2 0.2 {}
T {inotch} -75 14 0 0 0.2 0.2 {}
T {vdd} 4 -56 0 0 0.2 0.2 {}
T {vss} 4 42 0 0 0.2 0.2 {}
T {@symname} 85 -80 0 0 0.25 0.25 {}
T {@name} 85 62 0 0 0.25 0.25 {}
T {{ notice|braced }} -80 88 0 0 0.15 0.15 {layer=7}
