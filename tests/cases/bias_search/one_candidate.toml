# The design file with a grid of one candidate: a fixed reference copy and the sizes' 3 nH
# Lf, which misses the rejection row at the hot and cold corners.
kit = "ihp-sg13g2"

[stage1]
m1_w_um = 200.0
m1_l_um = 0.13
m1c_w_um = 200.0
m1c_l_um = 0.13
id_ma = 3.0
lg_nh = 2.7
ls_nh = 0.4
cex_ff = 160.0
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
