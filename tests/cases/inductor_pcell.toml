# Figures of the kit's inductor2 PCell, drawn through KLayout and extracted by Magic.
# Made in tests/cases with
#   PDK_ROOT=/opt/pdk /opt/eda/bin/python3 inductor_pcell_draw.py > inductor_pcell.toml
# (the python of /opt/eda has the klayout module; magic must be on the PATH).
# Areas are merged per layer. via_overlap is TopMetal1 under TopMetal2 where
# TopVia2 joins them, crossing is where one passes over the other without vias.
# topmetal2_edge is the length of TopMetal2 edges not over TopMetal1.
# magic_cell is the spiral's capacitance to the substrate as the PCell draws it,
# magic_metal the same with only TopMetal1, TopMetal2 and TopVia2 kept.

[[geometry]]
width_um = 8.0
space_um = 2.1
inner_um = 60.0
turns = 1
min_inner_um = 43.730
topmetal2_um2 = 2282.3912
topmetal1_um2 = 0.0000
via_overlap_um2 = 0.0000
crossing_um2 = 0.0000
topmetal2_edge_um = 586.4720
topmetal1_edge_um = 0.0000
bbox_um = [-38.000, -1.000, 38.000, 106.000]
pins_x_um = [-5.050, 5.050]
magic_cell_f = 7.9455e-15
magic_metal_f = 2.3438e-14

[[geometry]]
width_um = 10.0
space_um = 2.1
inner_um = 150.0
turns = 2
min_inner_um = 91.795
topmetal2_um2 = 11258.8270
topmetal1_um2 = 1492.1344
via_overlap_um2 = 400.0000
crossing_um2 = 299.8990
topmetal2_edge_um = 2111.1400
topmetal1_edge_um = 358.4800
bbox_um = [-97.110, -1.000, 97.110, 224.220]
pins_x_um = [-6.050, 6.050]
magic_cell_f = 4.2843e-14
magic_metal_f = 1.0724e-13

[[geometry]]
width_um = 10.0
space_um = 2.1
inner_um = 247.0
turns = 3
min_inner_um = 150.115
topmetal2_um2 = 27282.2900
topmetal1_um2 = 2164.6494
via_overlap_um2 = 600.1000
crossing_um2 = 600.0102
topmetal2_edge_um = 5214.8610
topmetal1_edge_um = 512.9640
bbox_um = [-157.720, -1.000, 157.720, 345.440]
pins_x_um = [-26.110, 26.110]
magic_cell_f = 9.6355e-14
magic_metal_f = 2.3643e-13

[[geometry]]
width_um = 6.0
space_um = 2.5
inner_um = 120.0
turns = 4
min_inner_um = 101.515
topmetal2_um2 = 11705.4842
topmetal1_um2 = 1264.7634
via_overlap_um2 = 288.0600
crossing_um2 = 323.8655
topmetal2_edge_um = 3695.5280
topmetal1_edge_um = 481.7180
bbox_um = [-91.530, -1.000, 91.530, 213.060]
pins_x_um = [-18.045, 18.045]
magic_cell_f = 4.2845e-14
magic_metal_f = 1.4477e-13

[[geometry]]
width_um = 5.0
space_um = 2.1
inner_um = 100.0
turns = 5
min_inner_um = 84.760
topmetal2_um2 = 10776.1332
topmetal1_um2 = 1121.8280
via_overlap_um2 = 250.1000
crossing_um2 = 300.0404
topmetal2_edge_um = 4087.5560
topmetal1_edge_um = 508.8000
bbox_um = [-83.440, -1.000, 83.440, 196.880]
pins_x_um = [-15.075, 15.075]
magic_cell_f = 3.9219e-14
magic_metal_f = 1.4581e-13

