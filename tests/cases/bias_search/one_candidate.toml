# The design file with a grid of one candidate: a fixed reference copy and the sizes' 3 nH
# Lf, which misses the rejection row at the hot and cold corners.
kit = "ihp-sg13g2"

[stage1]
id_ma = 3.0
source_ohm = 50.0
l_um = 0.13
cblock_pf = 10.0  # the DC block at rfin
r_bias_ohm = 5000.0  # rppd gate resistor from the bias mirror

[nodex]
ld1_nh = 2.2

[stage2]
m2_w_um = 150.0
m2_l_um = 0.13
m3_w_um = 150.0
m3_l_um = 0.13
id_ma = 3.0
cc_ratio = 10.0  # Cc over the input capacitance of stage 2
r_bias_ohm = 5000.0

[spirals]
q = 10.0  # Lg, Ls, Ld1, Lc and the degeneration of M2, at 5.25 GHz and 27 C

# The grid of the notch bias search. Every combination is judged, so its size is the
# product of the list lengths.
[bias_search]
supply_reserve_ma = 0.3  # the bias network of M1 and M2, not sized yet
laws = ["fixed"]
r_lf_ohm = [0.0]
r_cn_ohm = [0.0]
ls2_ph = [0.0]
fraction = [1.0]
lf_nh = [3.0]
ratio = [1.33]

# FIRST CUT OF THE NOTCH
# The hand estimate of the notch and its generator. The bias search starts from it and
# measures the cost of its levers against it; `hootir centre` draws the search's choice
# from it into design/sizes.toml. The drawn spiral puts its own metal capacitance at
# both ends, about 100 fF at the gate of Mn for a 3 nH Lf and 145 fF for the 5 nH of
# the plan's first cut. That shunt divides the negative resistance that reaches the Lf
# end, and with 5 nH no current in the tables' range cancelled the loss. A 3 nH Lf
# with a wider Mn at L 0.5 um and a 0.6 pF Cf cancels it at every corner at Q 7, 10
# and 14, and If is set near If_c at tt and Q 10. The d of Lf is the one that
# `hootir spiral --l-nh 3 --turns 3` picks.
[first_cut]
origin = "hand estimate"

[first_cut.notch_core.mn]
model = "sg13_lv_nmos"
w_um = 144.0
l_um = 0.5
ng = 72
rfmode = 0

[first_cut.notch_core.mr]
model = "sg13_lv_nmos"
w_um = 8.0
l_um = 0.5
ng = 2
rfmode = 0

[first_cut.notch_core.mt]
model = "sg13_lv_nmos"
w_um = 32.0
l_um = 0.5
ng = 8
rfmode = 0

[first_cut.notch_core.cf]
unit_w_um = 10.0
unit_l_um = 10.0
units = 4

[first_cut.notch_core.bias]
if_ma = 0.40
iref_ma = 0.1

[first_cut.notch.lf]
w_um = 10.0
s_um = 2.1
d_um = 167.5
turns = 3
l_nh = 3.0

[first_cut.notch.cn]
w_um = 16.0
l_um = 16.0
units = 1

# The on-chip generator that feeds inotch, with the law that `hootir bias-search` picked
# (design/notch_bias.toml). Ma, Mb, Rs, Mc and Md are the sizes of the law ptat of
# hootir.generator: Ma and Mb in weak inversion with Mb 8 times as wide, and a PMOS
# mirror of 12 um at L 2 um. It gives Ma and Mb 12.5 uA at tt. A unit leg is 8 um
# against the 12 um of Md, so it carries 12.5 x 8 / 12 = 8.33 uA. Setting 4 switches in
# the leg of 4 units beside the fixed 8, and 12 x 8.33 uA gives the 0.1 mA of
# notch_core.bias.iref_ma. Setting 7 gives 15 units, 0.125 mA.
[first_cut.notch_bias]
law = "ptat"
core_ua = 12.5
nominal = 4
maximum = 7

[first_cut.notch_bias.ma]
model = "sg13_lv_nmos"
w_um = 80.0
l_um = 1.0
ng = 40
rfmode = 0

[first_cut.notch_bias.mb]
model = "sg13_lv_nmos"
w_um = 640.0
l_um = 1.0
ng = 320
rfmode = 0

[first_cut.notch_bias.rs]
model = "rppd"
w_um = 2.0
l_um = 45.16

[first_cut.notch_bias.mc]
model = "sg13_lv_pmos"
w_um = 12.0
l_um = 2.0
ng = 6
rfmode = 0

[first_cut.notch_bias.md]
model = "sg13_lv_pmos"
w_um = 12.0
l_um = 2.0
ng = 6
rfmode = 0

# A leg of n units is one device n times as wide, with n times the fingers
[first_cut.notch_bias.unit]
model = "sg13_lv_pmos"
w_um = 8.0
l_um = 2.0
ng = 4
rfmode = 0

[first_cut.notch_bias.switch]
model = "sg13_lv_nmos"
w_um = 4.0
l_um = 0.13
ng = 2
rfmode = 0

[first_cut.notch_bias.legs]
fixed = 8
binary = [1, 2, 4]

# While Ma carries no current, Ms1 pulls the gate of Ms3 up, and Ms3 draws current
# from the gate of Mc and Md into that of Ma. Once Ma conducts, Ms2 holds the gate
# of Ms3 near vss and Ms3 is off. Ms2 is half as wide as Ma, so that at the weak
# inversion of Ma it still sinks about 6 uA against the 2 uA or so of Ms1.
[first_cut.notch_bias.ms1]
model = "sg13_lv_pmos"
w_um = 0.3
l_um = 5.0
ng = 1
rfmode = 0

[first_cut.notch_bias.ms2]
model = "sg13_lv_nmos"
w_um = 40.0
l_um = 1.0
ng = 20
rfmode = 0

[first_cut.notch_bias.ms3]
model = "sg13_lv_nmos"
w_um = 1.0
l_um = 1.0
ng = 1
rfmode = 0
