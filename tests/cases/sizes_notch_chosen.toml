kit = "ihp-sg13g2"
origin = "test case, near the branch that the bias search chose"

[notch_core.mn]
model = "sg13_lv_nmos"
w_um = 364.0
l_um = 0.5
ng = 182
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
unit_w_um = 5.69
unit_l_um = 5.69
units = 31

[notch_core.bias]
if_ma = 0.40
iref_ma = 0.1

[notch.lf]
w_um = 10.0
s_um = 2.1
d_um = 174.19
turns = 2
l_nh = 1.5

[notch.cn]
w_um = 28.65
l_um = 28.65
units = 2

[notch_bias]
law = "ptat"
core_ua = 12.5
nominal = 4
maximum = 7

[notch_bias.ma]
model = "sg13_lv_nmos"
w_um = 80.0
l_um = 1.0
ng = 40
rfmode = 0

[notch_bias.mb]
model = "sg13_lv_nmos"
w_um = 640.0
l_um = 1.0
ng = 320
rfmode = 0

[notch_bias.rs]
model = "rppd"
w_um = 2.0
l_um = 45.16

[notch_bias.mc]
model = "sg13_lv_pmos"
w_um = 12.0
l_um = 2.0
ng = 6
rfmode = 0

[notch_bias.md]
model = "sg13_lv_pmos"
w_um = 12.0
l_um = 2.0
ng = 6
rfmode = 0

[notch_bias.unit]
model = "sg13_lv_pmos"
w_um = 8.0
l_um = 2.0
ng = 4
rfmode = 0

[notch_bias.switch]
model = "sg13_lv_nmos"
w_um = 4.0
l_um = 0.13
ng = 2
rfmode = 0

[notch_bias.legs]
fixed = 8
binary = [1, 2, 4]

[notch_bias.ms1]
model = "sg13_lv_pmos"
w_um = 0.3
l_um = 5.0
ng = 1
rfmode = 0

[notch_bias.ms2]
model = "sg13_lv_nmos"
w_um = 40.0
l_um = 1.0
ng = 20
rfmode = 0

[notch_bias.ms3]
model = "sg13_lv_nmos"
w_um = 1.0
l_um = 1.0
ng = 1
rfmode = 0
