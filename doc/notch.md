# notch

notch is the complete third-order notch that hangs at node X: the spiral Lf from node X to the gate of Mn, the notch core (Mn, the If mirror and the Cf bank), and Cn from node X to ground. It is the first cell with a spiral, so it carries the flow that every spiral of the LNA will use: the kit's PCell draws the spiral, the kit's KLayout deck does its LVS, and the simulated netlist is the project's own extraction.

## Circuit

| Port | Use |
|---|---|
| x | node X, the end of Lf and the top plate of Cn |
| inotch | reference current for If (0.1 mA nominal) |
| vdd | drain of Mn |
| vss | ground, substrate and the spiral's substrate terminal |

| Device | Size |
|---|---|
| Lf | inductor2, w 10 um, s 2.1 um, d 167.5 um, 3 turns (3.00 nH by the sum, 9.895 ohm at Q = 10) |
| Cn | cap_cmim, 16 um by 16 um |
| xcore | notch_core: Mn 144 um, L 0.5 um, ng 72; Cf 4 units of 10 um; Mr 8 um and Mt 32 um, L 0.5 um |

The sizes are a hand estimate (design/sizes.toml). The plan's first cut has a 5 nH Lf. Drawn, that spiral carries 290 fF of its own metal, half of it at the gate of Mn, where it shunts the gate and divides the negative resistance seen from the Lf end by roughly the square of the gate's share of the total capacitance. With 5 nH, the branch model of the section below found no current in the tables' range that cancels the loss at tt, for Mn of 20 or 30 um at L from 0.25 to 1 um. A 3 nH Lf needs about 470 fF at the image, of which its own metal at the gate is about a fifth, so we took Lf down to 3 nH and widened Mn and Cf to bring the null back to the image. Mn is drawn in fingers of 2 um, the finger width of the tables. Cn is the size that the 5 nH notch used, and the pole of this cell alone now sits near 5.8 GHz. The rest of node X (M1c, Ld1 and the Lc path) will set Cn once stage 1 and stage 2 exist, and the sizing tool replaces all of these sizes.

## Layout

layout/inductor2.py draws Lf with the kit's KLayout PCell from build/layout/sizes.tcl and writes build/layout/lf.gds with a pin file. It stops when the PCell's keep-out differs from the outer diameter that hootir gives for d, because the PCell raises a d below its least opening without a word. layout/notch.tcl reads lf.gds and notch_core.gds as they are (`gds readonly true`) and places them:

- The spiral sits with its pins on the lower edge of its keep-out. Both pins are TopMetal1, 10 um wide, 52.2 um apart.
- notch_core is turned over below LB, so that the gate pad of Mn faces the pin. The M2 pad grows into a via stack up to TopMetal1, and a 10 um TopMetal1 lead joins it to LB.
- Cn sits under LA. Its top plate is TopMetal1 in the kit's cell, so the lead from LA runs straight onto it. An M5 strip joins its bottom plate to the M5 plane under the Cf bank, which is on vss.
- Each port is labelled on a square of its own metal in the top cell, and the net between LB and the gate carries the label gate.

The cell is 296.0 um by 366.0 um, nearly all of it the spiral and its keep-out.

## Extraction

Magic cannot extract inductor2. It reads the spiral as metal from x to the gate, so the sign-off names the project's own netlist as the cell's `extracted`, and the sign-off's LVS of notch goes through the kit's KLayout deck.

1. layout/extract_notch.tcl reads notch.gds, deletes the one inductor2 use, flattens the rest and extracts it with the settings of the sign-off's own Magic run (devices, coupling and substrate capacitance, no resistance).
2. `hootir extract-notch` marks every transistor pre_layout=0 as the sign-off does, and adds one inductor2 instance with oxide=0 and the spiral's substrate capacitance (hootir.inductor, 203.4 fF) as two wiring capacitors of 101.7 fF at x and at the gate. The instance also carries the TopMetal1 leads that layout/notch.tcl draws from the pins (build/layout/notch.leads.tcl), 6.55 pH by the sum with the spiral. It stops when a port or a spiral end is not a net of Magic's netlist.

The sign-off's pex item compares this netlist with the schematic (devices, nets and the spiral's w, s, d and nr_r) and requires at least half of the capacitance that Magic finds. The project's netlist holds 332.4 fF against Magic's 198.3 fF, because Magic counts the spiral's area alone (see [Spiral inductor model](inductor.md), section Capacitance to the substrate). tests/test_extraction.py holds the difference to the model's edge term within 3 fF (R5).

## Bench zin

xschem/tb_zin.sch drives node X with an AC current through an ideal choke from vdd and feeds inotch with the sizes' 0.1 mA from the supply, so If is set through the mirror. It sweeps 3.5 to 6 GHz in 1 MHz steps and prints:

| Figure | Meaning |
|---|---|
| f_zero_mhz | the null, from a parabola in abs(Z)^2 through the least grid point and its neighbours |
| r_zero_ohm | the real part of Z at the null, between its two grid points |
| f_pole_mhz | the pole with Cn and the spiral's end capacitance, from a parabola in 1/abs(Z)^2 |

An extreme that lies at an end of the sweep has no parabola, and its figures are not printed. tests/test_zin_bench.py runs the bench's own control block on a series R, L, C branch with a shunt C and holds the figures against a 1 kHz grid of the same network within 0.05 MHz, 0.02 ohm and 0.5 MHz.

The three rows are stretch rows without bounds. The figures below come from `make signoff` on the extracted notch (signoff 1.6c, verdict OPEN, 2026-12-23, on the sources of the commit that brought these sizes), and the schematic column from `signoff sim signoff/irlna.toml zin --schematic` on the same sources.

| Corner | If | f_zero_mhz | r_zero_ohm | f_pole_mhz | Schematic f_zero_mhz, r_zero_ohm, f_pole_mhz |
|---|---|---|---|---|---|
| tt | 0.441 mA | 4043.0 | +1.00 | 5768.6 | 4303.3, -0.59, 5965.0 |
| slow_hot | 0.417 mA | 4030.8 | +4.84 | 5679.3 | 4298.9, +3.62, 5882.1 |
| fast_cold | 0.469 mA | 4043.1 | -4.02 | 5870.7 | 4292.2, -6.06, above 6 GHz |

The mirror gives 0.441 mA at tt from 0.1 mA, 10 % above the 1:4 width ratio, because Mt's drain sits near 0.75 V and Mr's near 0.47 V. At fast_cold the schematic's pole lies above the sweep, so the bench prints none.

## Notch equations and the branch model

hootir.notch solves the notch current and the null together at every corner of the specification. It holds two models side by side. The paper's model is Eqs. (2) to (6) of its Section II.A, with the wanted frequency taken from the denominator of Eq. (3), (1 / 2 pi) sqrt((1/Cu + 1/Ceq) / Lf), because Eq. (6) as printed is not dimensionally sound. Its Cgs1, gm1 and rgs1 are the tables' Cgs, gm and gate resistance of Mn at its bias point, and Cu is Cn with the spiral's capacitance at node X. It is reported and sizes nothing.

The branch model is the admittance into the Lf end of the drawn branch, solved as a five-node network at each frequency:

- Lf from the drawn geometry (hootir.inductor), with the loss w L / Q at 5.25 GHz and 27 C taken to the spiral's temperature by the DC coefficient of TopMetal2, and half of its substrate capacitance at each end.
- Mn from the tables at its own bias point: gm, gmb, gds and every entry of the capacitance matrix (Cgs, Csg, Cgd, Cgb, Csb and the rest kept apart), with the gate resistance between the spiral and the device.
- The Cf bank at the corner's MIM corner and temperature, with the kit's series resistance of each unit.
- Mt and Mr from the tables at their own bias points, with the gate of Mt on the diode node of Mr.
- The drain of Mn either at vdd (AC ground, as drawn) or at node X, as in the paper's complete schematic. Both are solved.

The gate and drain of Mn sit at the corner's vdd. For a tail current If, the source voltage comes from Mn's operating points resampled every 5 mV of source voltage, Mt's Vgs from the table at Vds equal to that source voltage, and Mr at the same Vgs gives the reference current. The reference current is therefore reported at the mirror's own drain voltages.

| Solver | Method and limit |
|---|---|
| Null | least abs(Z) on 101 points from 3.0 to 5.5 GHz, then a bounded Brent search to 1 kHz in at most 60 evaluations |
| If_c | net real part at the null on 61 currents from 0.02 to 3 mA, spaced on a logarithm and cut to the tables' range, then Brent's method to 0.1 nA in at most 50 steps, with the null solved again at every trial |
| Slope | the net real part at If_c plus and minus 1 %, with the null solved at each |
| Wanted frequency | greatest abs(Z) with Cn at node X, from the null to 8 GHz |

A least or greatest value at an end of its window, a loss that no current in the range cancels, a loss already overcancelled at the least current, and a bracket without a root each end in an error, and `hootir notch` then prints and writes nothing. The Steps column counts the scanned currents, the root's evaluations and the null's evaluations at If_c.

Each corner runs at Q = 7, 10 and 14 with the spiral at the corner's temperature. At tt and slow_hot the upper case also runs with the spiral at -40 C (Q 14 cold). R at If and abs Z at If are taken at the sizes' If of 0.40 mA.

### Table

Made by `.venv/bin/hootir notch` on commit afe7540, with the tables of `make tables` from the same commit.

| Case | Model | Image (MHz) | Wanted (MHz) | If_c (mA) | Iref (mA) | Slope (ohm/mA) | R at If (ohm) | abs Z at If (ohm) | Steps |
|---|---|---|---|---|---|---|---|---|---|
| tt Q 7 | paper | 6519.4 | 7732.8 | 0.2366 | 0.0502 | -34.68 | -4.96 | 4.96 | 31+7+1 |
| tt Q 7 | branch, drain at vdd | 4231.2 | 5902.1 | 0.7334 | 0.1746 | -10.28 | +4.23 | 4.27 | 45+8+118 |
| tt Q 7 | branch, drain at node X | 4231.2 | 5359.3 | 0.7334 | 0.1746 | -12.53 | +5.85 | 5.98 | 45+8+118 |
| tt Q 10 | paper | 7106.9 | 8234.2 | 0.1308 | 0.0254 | -47.50 | -9.21 | 9.21 | 24+8+1 |
| tt Q 10 | branch, drain at vdd | 4309.0 | 5972.7 | 0.4042 | 0.0912 | -15.66 | +0.07 | 0.07 | 37+8+121 |
| tt Q 10 | branch, drain at node X | 4309.0 | 5372.6 | 0.4042 | 0.0912 | -21.17 | +0.09 | 0.09 | 37+8+120 |
| tt Q 14 | paper | 7746.5 | 8792.2 | 0.0788 | 0.0141 | -62.71 | -12.03 | 12.03 | 18+8+1 |
| tt Q 14 | branch, drain at vdd | 4419.2 | 6059.7 | 0.2480 | 0.0529 | -20.70 | -2.73 | 2.74 | 32+8+118 |
| tt Q 14 | branch, drain at node X | 4419.2 | 5436.3 | 0.2480 | 0.0529 | -29.69 | -3.64 | 3.82 | 32+8+119 |
| tt Q 14 cold | paper | 8330.9 | 9311.2 | 0.0527 | 0.0088 | -76.60 | -13.83 | 13.83 | 13+7+1 |
| tt Q 14 cold | branch, drain at vdd | 4529.6 | 6144.0 | 0.1692 | 0.0342 | -25.00 | -4.52 | 4.54 | 27+7+119 |
| tt Q 14 cold | branch, drain at node X | 4529.6 | 5513.0 | 0.1692 | 0.0342 | -37.04 | -5.95 | 6.31 | 27+7+120 |
| slow_hot Q 7 | paper | 6027.5 | 7236.1 | 0.4792 | 0.1168 | -20.77 | +1.71 | 1.71 | 40+7+1 |
| slow_hot Q 7 | branch, drain at vdd | 4180.3 | 5743.3 | 1.5384 | 0.4052 | -4.38 | +9.00 | 9.10 | 54+8+117 |
| slow_hot Q 7 | branch, drain at node X | 4180.3 | 5330.1 | 1.5384 | 0.4052 | -4.66 | +12.90 | 13.01 | 54+8+117 |
| slow_hot Q 10 | paper | 6439.1 | 7582.4 | 0.2599 | 0.0600 | -27.49 | -3.46 | 3.46 | 32+7+1 |
| slow_hot Q 10 | branch, drain at vdd | 4212.9 | 5790.1 | 0.7552 | 0.1901 | -9.06 | +3.95 | 3.97 | 45+9+121 |
| slow_hot Q 10 | branch, drain at node X | 4212.9 | 5274.5 | 0.7552 | 0.1901 | -11.31 | +5.56 | 5.68 | 45+9+118 |
| slow_hot Q 14 | paper | 6976.1 | 8043.4 | 0.1494 | 0.0324 | -36.28 | -6.91 | 6.91 | 26+7+1 |
| slow_hot Q 14 | branch, drain at vdd | 4293.9 | 5859.3 | 0.4408 | 0.1068 | -12.93 | +0.54 | 0.54 | 39+8+117 |
| slow_hot Q 14 | branch, drain at node X | 4293.9 | 5299.0 | 0.4408 | 0.1068 | -17.64 | +0.75 | 0.78 | 39+8+119 |
| slow_hot Q 14 cold | paper | 7931.3 | 8884.6 | 0.0719 | 0.0139 | -53.17 | -10.27 | 10.27 | 17+8+1 |
| slow_hot Q 14 cold | branch, drain at vdd | 4464.0 | 5991.7 | 0.2228 | 0.0506 | -18.38 | -2.79 | 2.80 | 30+7+115 |
| slow_hot Q 14 cold | branch, drain at node X | 4464.0 | 5409.1 | 0.2228 | 0.0506 | -26.89 | -3.79 | 3.98 | 30+7+115 |
| fast_cold Q 7 | paper | 7279.6 | 8471.5 | 0.0968 | 0.0163 | -69.92 | -13.43 | 13.43 | 20+7+1 |
| fast_cold Q 7 | branch, drain at vdd | 4330.9 | 6107.8 | 0.3124 | 0.0636 | -21.05 | -1.69 | 1.71 | 34+7+116 |
| fast_cold Q 7 | branch, drain at node X | 4330.9 | 5445.5 | 0.3124 | 0.0636 | -28.87 | -2.21 | 2.32 | 34+7+116 |
| fast_cold Q 10 | paper | 7950.4 | 9054.5 | 0.0572 | 0.0088 | -92.26 | -16.59 | 16.59 | 14+7+1 |
| fast_cold Q 10 | branch, drain at vdd | 4447.8 | 6199.7 | 0.1852 | 0.0349 | -28.96 | -4.81 | 4.84 | 28+7+119 |
| fast_cold Q 10 | branch, drain at node X | 4447.8 | 5513.0 | 0.1852 | 0.0349 | -42.19 | -6.17 | 6.56 | 28+7+120 |
| fast_cold Q 14 | paper | 8600.1 | 9629.9 | 0.0366 | 0.0053 | -113.73 | -18.70 | 18.70 | 9+7+1 |
| fast_cold Q 14 | branch, drain at vdd | 4572.2 | 6293.7 | 0.1202 | 0.0211 | -36.08 | -6.90 | 6.94 | 23+8+118 |
| fast_cold Q 14 | branch, drain at node X | 4572.2 | 5598.7 | 0.1202 | 0.0211 | -54.49 | -8.72 | 9.38 | 23+8+117 |

### Where the paper's model departs

- It puts the image at 6.0 to 8.6 GHz, where the branch has it at 4.18 to 4.57 GHz. Eq. (4) sees only Cgs in series with Cf, while the gate also carries the spiral's 102 fF, Cgd and Cgb of Mn to AC ground, and Csg is not equal to Cgs. Those shunt terms are about as large as Ceq itself.
- The shunt at the gate also divides the negative resistance that reaches the Lf end. The paper's model cancels the loss at a third of the branch's If_c (0.131 against 0.404 mA at tt and Q = 10), and its slope is three times steeper.
- Both drain choices give the same If_c and image frequency to 0.1 MHz, because at a true null node X carries no signal and the drain sees AC ground either way. With the drain at node X, the null impedance away from If_c is 1.3 to 1.5 times higher, the slope is steeper, and the pole of the cell falls by 400 to 700 MHz.

### Checks

tests/test_notch.py runs the bare branch (the schematic netlist of notch_core with the inductor2 model and an ideal reference current) in ngspice, with a control loop that sets the reference current until Mn carries the wanted If within 1e-4. tests/branch_sim.py holds the deck, and its own tests hold it against a hand calculation on a known network.

| Check | Tool | ngspice |
|---|---|---|
| R2, tt, If_c 0.4042 mA | null 4309.0 MHz, 0 ohm | 4317.2 MHz, -0.025 ohm |
| R2, slow_hot, If_c 0.7552 mA | 4212.9 MHz, 0 ohm | 4221.1 MHz, -0.031 ohm |
| R2, fast_cold, If_c 0.1852 mA | 4447.8 MHz, 0 ohm | 4456.7 MHz, -0.024 ohm |
| Drain at vdd, tt, 0.25 mA | 4410.4 MHz, 2.760 - 0.276j ohm | 4419.3 MHz, 2.742 - 0.272j ohm |
| Drain at node X, tt, 0.25 mA | 4409.3 MHz, 4.004 + 0.779j ohm | 4418.2 MHz, 3.958 + 0.775j ohm |
| R3, extracted notch_core, tt, If_c 0.4042 mA | 4309.0 MHz, 0 ohm | 4067.4 MHz, +1.451 ohm (known miss) |

The limits are 0.5 % on the null and 1 ohm on the real part. The tool reads 0.2 % low at every corner.

`python doc/studies/notch_if_c.py` finds ngspice's own If_c on the same deck, by secant steps on the simulated real part at the null until it is below 2 mohm (one step at each corner, run of 2026-12-23 on the commit that adds the script):

| Corner | If_c, tool | If_c, ngspice | Null at If_c, tool | Null at If_c, ngspice |
|---|---|---|---|---|
| tt | 0.4042 mA | 0.4026 mA | 4309.0 MHz | 4317.8 MHz |
| slow_hot | 0.7552 mA | 0.7519 mA | 4212.9 MHz | 4221.5 MHz |
| fast_cold | 0.1852 mA | 0.1844 mA | 4447.8 MHz | 4457.8 MHz |

The tool's If_c reads 0.4 % high at every corner. The reference current that the tool gives for If_c (91.2, 190.1 and 34.9 uA) is 0.4 to 0.9 % above the one that the loop settles on. The same file holds Eqs. (2) to (6) against a hand calculation, the spiral resistance at -40 C and 85 C against hand values, the MIM values against the kit's capacitor library, and the error cases.

The first runs of R2 missed by 0.9 to 1.3 %, for two causes in the device form. With 4 um fingers, Mn carried 21 % more current than the tables' 2 um fingers at the same bias, so Mn is now drawn in 2 um fingers. The model also adds a fixed part to every instance's capacitances (Cgg of sg13_lv_nmos at L 0.5 um is 3.174 fF/um times W plus 0.79 fF), which a lookup scaled up from a 10 um table device counted 14 times. The tables are therefore swept at 40 um in 20 fingers (see [Device tables](tables.md)).

## Findings for the sizing

- The extracted null sits at 4031 to 4043 MHz, 207 to 219 MHz below the image, and 249 to 268 MHz below the schematic. The extraction splits Mn into 72 single-finger instances, each with the model's fixed capacitance, and adds 30 fF from the gate to vss, 12 fF to vdd and 11 fF to src in wiring. The R3 check above shows the same shift on notch_core alone. The correction from the drawn branch must size against this.
- With the reference current of the sizes, the net real part at the null is +1.0 ohm at tt, +4.8 ohm at slow_hot and -4.0 ohm at fast_cold in the extraction. The loss is now cancelled near tt, and If_c spreads from 0.185 mA at fast_cold to 0.755 mA at slow_hot at Q = 10 (4.1 times), which is the range that the notch bias must serve.
- With If at each corner's If_c, the branch's null moves from 4213 MHz at slow_hot to 4448 MHz at fast_cold, because the current itself moves the gate capacitance. At one reference current the schematic null moves by only 11 MHz. The centring must count both.
- The spiral's capacitance is still the largest single term at the gate of Mn. The open question of its edge term (203 fF by the model, and 15 % less on Magic's rules for the metal alone on the first-cut spiral) moves the null by tens of MHz.
