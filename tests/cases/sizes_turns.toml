kit = "ihp-sg13g2"
origin = "test case, the sizes of the hand estimate"

[notch_core.mn]
model = "sg13_lv_nmos"
w_um = 50.0
l_um = 1.0
ng = 8
rfmode = 0

[notch_core.mr]
model = "sg13_lv_nmos"
w_um = 8.0
l_um = 0.5
ng = 2
rfmode = 0

[notch_core.mt]
model = "sg13_lv_nmos"
w_um = 32.0
l_um = 0.5
ng = 8
rfmode = 0

[notch_core.cf]
unit_w_um = 9.0
unit_l_um = 9.0
units = 4

[notch_core.bias]
if_ma = 0.34
iref_ma = 0.085

[notch.lf]
w_um = 10.0
s_um = 2.1
d_um = 247.0
turns = 2.5
l_nh = 5.0

[notch.cn]
w_um = 16.0
l_um = 16.0
units = 1
