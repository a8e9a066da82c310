kit = "ihp-sg13g2"
origin = "test case, the sizes of the hand estimate with stage1"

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
turns = 3
l_nh = 5.0

[notch.cn]
w_um = 16.0
l_um = 16.0
units = 1

[notch_bias]
law = "cgm_rppd"
core_ua = 17.0
nominal = 4
maximum = 7

[notch_bias.ma]
model = "sg13_lv_nmos"
w_um = 2.0
l_um = 1.0
ng = 1
rfmode = 0

[notch_bias.mb]
model = "sg13_lv_nmos"
w_um = 8.0
l_um = 1.0
ng = 4
rfmode = 0

[notch_bias.rs]
model = "rppd"
w_um = 1.0
l_um = 22.9

[notch_bias.mc]
model = "sg13_lv_pmos"
w_um = 6.0
l_um = 2.0
ng = 12
rfmode = 0

[notch_bias.md]
model = "sg13_lv_pmos"
w_um = 6.0
l_um = 2.0
ng = 12
rfmode = 0

[notch_bias.unit]
model = "sg13_lv_pmos"
w_um = 2.5
l_um = 2.0
ng = 5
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
w_um = 1.0
l_um = 1.0
ng = 1
rfmode = 0

[notch_bias.ms3]
model = "sg13_lv_nmos"
w_um = 1.0
l_um = 1.0
ng = 1
rfmode = 0

[stage1.m1]
model = "sg13_lv_nmos"
w_um = 100.0
l_um = 0.13
ng = 50
rfmode = 0

[stage1.m1c]
model = "sg13_lv_nmos"
w_um = 100.0
l_um = 0.13
ng = 50
rfmode = 0

[stage1.cex]
w_um = 12.5
l_um = 12.5
units = 1

[stage1.cblock]
w_um = 80.0
l_um = 80.0
units = 1

[stage1.lg]
w_um = 10.0
s_um = 2.1
d_um = "200u"
turns = 3
l_nh = 3.0

[stage1.ls]
w_um = 10.0
s_um = 2.1
d_um = 197.34
turns = 1
l_nh = 0.5

[stage1.ld1]
w_um = 10.0
s_um = 2.1
d_um = 174.19
turns = 2
l_nh = 1.5

[stage1.rb]
model = "rppd"
w_um = 1.0
l_um = 20.0

[stage1.bias]
id_ma = 2.0
