# Sweep of the small table that the unit tests read (make test-table)
kit = "ihp-sg13g2"
models = ["sg13_lv_nmos", "sg13_lv_pmos"]
frequency_hz = 1.0e7

[form]
w_um = 10.0
ng = 5
rfmode = 0

[grid]
l_um = [0.13, 0.5]
vsb = [0.0, 0.4]
vds = [0.0, 0.6, 1.2]
vgs = { start = 0.0, stop = 1.32, step = 0.05 }

[[corner]]
name = "tt"
process = "tt"
temp = 27
