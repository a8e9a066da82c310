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

The sizes are a hand estimate (design/sizes.toml). The plan's first cut has a 5 nH Lf. Drawn, that spiral carries its own metal capacitance, half of it at the gate of Mn, where it shunts the gate and divides the negative resistance seen from the Lf end by roughly the square of the gate's share of the total capacitance. The edge count then in use put 290 fF on that spiral (181 fF by the field solve that has replaced it). With 5 nH, the branch model of the section below found no current in the tables' range that cancels the loss at tt, for Mn of 20 or 30 um at L from 0.25 to 1 um. A 3 nH Lf needs about 470 fF at the image, of which its own metal at the gate is a small part, so we took Lf down to 3 nH and widened Mn and Cf to bring the null back to the image. Mn is drawn in fingers of 2 um, the finger width of the tables. Cn is the size that the 5 nH notch used, and the pole of this cell alone sits near 6.0 GHz. The rest of node X (M1c, Ld1 and the Lc path) will set Cn once stage 1 and stage 2 exist, and the sizing tool replaces all of these sizes.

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
2. `hootir extract-notch` marks every transistor pre_layout=0 as the sign-off does, and adds one inductor2 instance with oxide=0 and the spiral's capacitance to the substrate (127.9 fF, the fit of the committed field solves at the drawn d) as two wiring capacitors of 63.97 fF at x and at the gate. The instance also carries the TopMetal1 leads that layout/notch.tcl draws from the pins (build/layout/notch.leads.tcl), 6.55 pH by the sum with the spiral. It stops when a port or a spiral end is not a net of Magic's netlist, and when the committed field solves do not cover the drawn spiral or no longer belong to the design.

The sign-off's pex item compares this netlist with the schematic (devices, nets and the spiral's w, s, d and nr_r) and requires at least half of the capacitance that Magic finds. The project's netlist holds 256.9 fF against Magic's 198.3 fF, because Magic counts the spiral's area alone (see [Spiral inductor model](inductor.md), section Capacitance to the substrate). tests/test_extraction.py holds the difference to what the field solve adds to that area within 3 fF (R5).

## Bench zin

xschem/tb_zin.sch drives node X with an AC current through an ideal choke from vdd and feeds inotch with the sizes' 0.1 mA from the supply, so If is set through the mirror. It sweeps 3.5 to 8 GHz in 1 MHz steps and prints:

| Figure | Meaning |
|---|---|
| f_zero_mhz | the null, from a parabola in abs(Z)^2 through the least grid point and its neighbours |
| r_zero_ohm | the real part of Z at the null, between its two grid points |
| f_pole_mhz | the pole with Cn and the spiral's end capacitance, from a parabola in 1/abs(Z)^2 |

An extreme that lies at an end of the sweep has no parabola, and its figures are not printed. tests/test_zin_bench.py runs the bench's own control block on a series R, L, C branch with a shunt C and holds the figures against a 1 kHz grid of the same network within 0.05 MHz, 0.02 ohm and 0.5 MHz.

The three rows are stretch rows without bounds. The sweep reached 6 GHz until the spiral's capacitance came from the field solve. With less capacitance at node X the pole of the extracted cell moved above 6 GHz at fast_cold, the bench printed no pole there, and the row went unmeasured at every corner, so the sweep now reaches 8 GHz.

The figures below come from `make signoff` on the extracted notch (signoff 1.6c, verdict OPEN), and the schematic column from `signoff sim signoff/irlna.toml zin --schematic` on the same sources, all on e37a746. The mirror gives the same If in both.

| Corner | If | f_zero_mhz | r_zero_ohm | f_pole_mhz | Schematic f_zero_mhz, r_zero_ohm, f_pole_mhz |
|---|---|---|---|---|---|
| tt | 0.441 mA | 4196.8 | +0.27 | 5993.4 | 4487.9, -1.59, 6213.8 |
| slow_hot | 0.417 mA | 4187.7 | +4.31 | 5892.1 | 4488.8, +2.88, 6120.0 |
| fast_cold | 0.469 mA | 4191.7 | -5.00 | 6109.9 | 4468.8, -7.37, 6322.7 |

The mirror gives 0.441 mA at tt from 0.1 mA, 10 % above the 1:4 width ratio, because Mt's drain sits near 0.75 V and Mr's near 0.47 V.

## Spiral capacitance from the field solve

The model, the branch model and the project's extraction took the spiral's capacitance to the substrate from an edge count at Magic's rates (203.4 fF for Lf) until it came from FastCap2 (128.1 fF, see [Spiral inductor model](inductor.md)). That moves the null by more than twice the passing window of about +-65 MHz, as R16 of the design review found. The sizes stay as they were, because the centring of the notch is a later step.

| Corner | If_c, tool, Q = 10 | Null at If_c, tool | Extracted null, sizes' If | Extracted f_pole_mhz |
|---|---|---|---|---|
| tt | 0.4042 to 0.3519 mA | 4309.0 to 4524.9 MHz | 4043.0 to 4196.8 MHz | 5768.6 to 5993.4 MHz |
| slow_hot | 0.7552 to 0.6501 mA | 4212.9 to 4402.2 MHz | 4030.8 to 4187.7 MHz | 5679.3 to 5892.1 MHz |
| fast_cold | 0.1852 to 0.1629 mA | 4447.8 to 4694.1 MHz | 4043.1 to 4191.7 MHz | 5870.7 to 6109.9 MHz |

Each pair is before and after. The before figures come from `make -j2 tables`, `make signoff` and `.venv/bin/hootir notch` on a clean clone of 06cee64, the after figures from the same commands on e37a746. The extracted null moved up by 149 to 157 MHz, and the tool's null at If_c by 189 to 246 MHz, because the tool's null also follows the lower If_c. The net real part in the extraction at the sizes' If went from +1.00, +4.84 and -4.02 ohm to +0.27, +4.31 and -5.00 ohm at tt, slow_hot and fast_cold. The schematic null moved from 4292 to 4303 MHz to 4469 to 4489 MHz.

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
| Null | least abs(Z) on 101 points from 3.0 to 7.0 GHz, then a bounded Brent search to 1 kHz in at most 60 evaluations |
| If_c | net real part at the null on 61 currents from 0.02 to 3 mA, spaced on a logarithm and cut to the tables' range, then Brent's method to 0.1 nA in at most 50 steps, with the null solved again at every trial |
| Slope | the net real part at If_c plus and minus 1 %, with the null solved at each |
| Wanted frequency | greatest abs(Z) with Cn at node X, from the null to 8 GHz |

A least or greatest value at an end of its window, a loss that no current in the range cancels, a loss already overcancelled at the least current, and a bracket without a root each end in an error, and `hootir notch` then prints and writes nothing. The Steps column counts the scanned currents, the root's evaluations and the null's evaluations at If_c.

Each corner runs at Q = 7, 10 and 14 with the spiral at the corner's temperature. At tt and slow_hot the upper case also runs with the spiral at -40 C (Q 14 cold). R at If and abs Z at If are taken at the sizes' If of 0.40 mA.

### Table

Made by `.venv/bin/hootir notch` on e37a746, with the tables of `make tables` from the same commit. The null's window reached 5.5 GHz until the field solve lowered the spiral's capacitance, and then the null at the least current of the If_c scan lay above it, so the window now reaches 7.0 GHz.

| Case | Model | Image (MHz) | Wanted (MHz) | If_c (mA) | Iref (mA) | Slope (ohm/mA) | R at If (ohm) | abs Z at If (ohm) | Steps |
|---|---|---|---|---|---|---|---|---|---|
| tt Q 7 | paper | 6519.4 | 7826.0 | 0.2366 | 0.0502 | -34.68 | -4.96 | 4.96 | 31+7+1 |
| tt Q 7 | branch, drain at vdd | 4417.0 | 6159.5 | 0.6232 | 0.1465 | -12.84 | +3.31 | 3.34 | 43+9+118 |
| tt Q 7 | branch, drain at node X | 4417.0 | 5530.7 | 0.6232 | 0.1465 | -16.62 | +4.71 | 4.86 | 43+8+117 |
| tt Q 10 | paper | 7106.9 | 8321.8 | 0.1308 | 0.0254 | -47.50 | -9.21 | 9.21 | 24+8+1 |
| tt Q 10 | branch, drain at vdd | 4524.9 | 6249.3 | 0.3519 | 0.0783 | -18.55 | -0.86 | 0.86 | 36+8+121 |
| tt Q 10 | branch, drain at node X | 4524.9 | 5570.0 | 0.3519 | 0.0783 | -26.51 | -1.20 | 1.26 | 36+9+118 |
| tt Q 14 | paper | 7746.5 | 8874.2 | 0.0788 | 0.0141 | -62.71 | -12.03 | 12.03 | 18+8+1 |
| tt Q 14 | branch, drain at vdd | 4662.3 | 6355.3 | 0.2185 | 0.0459 | -24.03 | -3.65 | 3.67 | 30+7+118 |
| tt Q 14 | branch, drain at node X | 4662.3 | 5655.7 | 0.2185 | 0.0459 | -36.41 | -5.02 | 5.33 | 30+8+118 |
| tt Q 14 cold | paper | 8330.9 | 9388.7 | 0.0527 | 0.0088 | -76.60 | -13.83 | 13.83 | 13+7+1 |
| tt Q 14 cold | branch, drain at vdd | 4794.3 | 6455.6 | 0.1502 | 0.0298 | -28.70 | -5.43 | 5.46 | 26+8+118 |
| tt Q 14 cold | branch, drain at node X | 4794.3 | 5749.3 | 0.1502 | 0.0298 | -45.01 | -7.40 | 7.92 | 26+8+118 |
| slow_hot Q 7 | paper | 6027.5 | 7321.2 | 0.4792 | 0.1168 | -20.77 | +1.71 | 1.71 | 40+7+1 |
| slow_hot Q 7 | branch, drain at vdd | 4339.1 | 5971.3 | 1.2467 | 0.3238 | -6.40 | +8.29 | 8.36 | 51+8+118 |
| slow_hot Q 7 | branch, drain at node X | 4339.1 | 5470.3 | 1.2467 | 0.3238 | -7.31 | +12.22 | 12.42 | 51+8+120 |
| slow_hot Q 10 | paper | 6439.1 | 7663.6 | 0.2599 | 0.0600 | -27.49 | -3.46 | 3.46 | 32+7+1 |
| slow_hot Q 10 | branch, drain at vdd | 4402.2 | 6035.6 | 0.6501 | 0.1620 | -11.03 | +3.20 | 3.22 | 43+7+119 |
| slow_hot Q 10 | branch, drain at node X | 4402.2 | 5446.2 | 0.6501 | 0.1620 | -14.58 | +4.65 | 4.79 | 43+8+119 |
| slow_hot Q 14 | paper | 6976.1 | 8120.0 | 0.1494 | 0.0324 | -36.28 | -6.91 | 6.91 | 26+7+1 |
| slow_hot Q 14 | branch, drain at vdd | 4509.1 | 6122.2 | 0.3863 | 0.0926 | -15.12 | -0.20 | 0.21 | 37+8+117 |
| slow_hot Q 14 | branch, drain at node X | 4509.1 | 5493.1 | 0.3863 | 0.0926 | -21.75 | -0.29 | 0.31 | 37+8+118 |
| slow_hot Q 14 cold | paper | 7931.3 | 8953.9 | 0.0719 | 0.0139 | -53.17 | -10.27 | 10.27 | 17+8+1 |
| slow_hot Q 14 cold | branch, drain at vdd | 4717.2 | 6282.5 | 0.1977 | 0.0443 | -21.05 | -3.53 | 3.55 | 29+8+120 |
| slow_hot Q 14 cold | branch, drain at node X | 4717.2 | 5634.4 | 0.1977 | 0.0443 | -32.49 | -4.97 | 5.26 | 29+8+118 |
| fast_cold Q 7 | paper | 7279.6 | 8572.4 | 0.0968 | 0.0163 | -69.92 | -13.43 | 13.43 | 20+7+1 |
| fast_cold Q 7 | branch, drain at vdd | 4550.0 | 6403.1 | 0.2705 | 0.0540 | -25.24 | -2.86 | 2.89 | 33+8+118 |
| fast_cold Q 7 | branch, drain at node X | 4550.0 | 5649.0 | 0.2705 | 0.0540 | -36.68 | -3.86 | 4.08 | 33+8+119 |
| fast_cold Q 10 | paper | 7950.4 | 9149.0 | 0.0572 | 0.0088 | -92.26 | -16.59 | 16.59 | 14+7+1 |
| fast_cold Q 10 | branch, drain at vdd | 4694.1 | 6513.3 | 0.1629 | 0.0301 | -33.77 | -5.97 | 6.02 | 27+8+119 |
| fast_cold Q 10 | branch, drain at node X | 4694.1 | 5737.5 | 0.1629 | 0.0301 | -52.15 | -7.91 | 8.49 | 27+8+118 |
| fast_cold Q 14 | paper | 8600.1 | 9718.8 | 0.0366 | 0.0053 | -113.73 | -18.70 | 18.70 | 9+7+1 |
| fast_cold Q 14 | branch, drain at vdd | 4842.9 | 6624.8 | 0.1068 | 0.0183 | -41.43 | -8.06 | 8.11 | 22+7+119 |
| fast_cold Q 14 | branch, drain at node X | 4842.9 | 5841.8 | 0.1068 | 0.0183 | -66.43 | -10.53 | 11.43 | 22+7+120 |

### Where the paper's model departs

- It puts the image at 6.0 to 8.6 GHz, where the branch has it at 4.34 to 4.84 GHz. Eq. (4) sees only Cgs in series with Cf, while the gate also carries the spiral's 64 fF, Cgd and Cgb of Mn to AC ground, and Csg is not equal to Cgs. Those shunt terms are about as large as Ceq itself.
- The shunt at the gate also divides the negative resistance that reaches the Lf end. The paper's model cancels the loss at 0.37 times the branch's If_c (0.131 against 0.352 mA at tt and Q = 10), and its slope is 2.6 times steeper.
- Both drain choices give the same If_c and image frequency to 0.1 MHz, because at a true null node X carries no signal and the drain sees AC ground either way. With the drain at node X, the null impedance away from If_c is 1.4 to 1.5 times higher, the slope is steeper, and the pole of the cell falls by 500 to 780 MHz.

### Checks

tests/test_notch.py runs the bare branch (the schematic netlist of notch_core with the inductor2 model and an ideal reference current) in ngspice, with a control loop that sets the reference current until Mn carries the wanted If within 1e-4. tests/branch_sim.py holds the deck, and its own tests hold it against a hand calculation on a known network.

| Check | Tool | ngspice |
|---|---|---|
| R2, tt, If_c 0.3519 mA | null 4524.9 MHz, 0 ohm | 4534.2 MHz, -0.029 ohm |
| R2, slow_hot, If_c 0.6501 mA | 4402.2 MHz, 0 ohm | 4411.6 MHz, -0.034 ohm |
| R2, fast_cold, If_c 0.1629 mA | 4694.1 MHz, 0 ohm | 4705.4 MHz, -0.028 ohm |
| Drain at vdd, tt, 0.25 mA | 4614.2 MHz, 2.074 - 0.200j ohm | 4624.2 MHz, 2.051 - 0.200j ohm |
| Drain at node X, tt, 0.25 mA | 4613.6 MHz, 3.122 + 0.716j ohm | 4623.7 MHz, 3.071 + 0.709j ohm |
| R3, extracted notch_core, tt, If_c 0.3519 mA | 4524.9 MHz, 0 ohm | 4246.9 MHz, +1.547 ohm (known miss) |

The limits are 0.5 % on the null and 1 ohm on the real part. The tool reads 0.20 to 0.24 % low. The figures come from `pytest -s tests/test_notch.py` on e37a746.

`python doc/studies/notch_if_c.py` finds ngspice's own If_c on the same deck, by secant steps on the simulated real part at the null until it is below 2 mohm (one step at each corner, run on e37a746):

| Corner | If_c, tool | If_c, ngspice | Null at If_c, tool | Null at If_c, ngspice |
|---|---|---|---|---|
| tt | 0.3519 mA | 0.3504 mA | 4524.9 MHz | 4535.2 MHz |
| slow_hot | 0.6501 mA | 0.6471 mA | 4402.2 MHz | 4412.2 MHz |
| fast_cold | 0.1629 mA | 0.1621 mA | 4694.1 MHz | 4707.0 MHz |

The tool's If_c reads 0.4 to 0.5 % high at every corner. The same file holds Eqs. (2) to (6) against a hand calculation, the spiral resistance at -40 C and 85 C against hand values, the MIM values against the kit's capacitor library, and the error cases.

The first runs of R2 missed by 0.9 to 1.3 %, for two causes in the device form. With 4 um fingers, Mn carried 21 % more current than the tables' 2 um fingers at the same bias, so Mn is now drawn in 2 um fingers. The model also adds a fixed part to every instance's capacitances (Cgg of sg13_lv_nmos at L 0.5 um is 3.174 fF/um times W plus 0.79 fF), which a lookup scaled up from a 10 um table device counted 14 times. The tables are therefore swept at 40 um in 20 fingers (see [Device tables](tables.md)).

## Findings for the sizing

- The extracted null sits at 4188 to 4197 MHz, 53 to 62 MHz below the image, and 277 to 301 MHz below the schematic. The extraction splits Mn into 72 single-finger instances, each with the model's fixed capacitance, and adds 30 fF from the gate to vss, 12 fF to vdd and 11 fF to src in wiring. The R3 check above shows the same shift on notch_core alone. The correction from the drawn branch must size against this.
- With the reference current of the sizes, the net real part at the null is +0.3 ohm at tt, +4.3 ohm at slow_hot and -5.0 ohm at fast_cold in the extraction. If_c spreads from 0.163 mA at fast_cold to 0.650 mA at slow_hot at Q = 10 (4.0 times), which is the range that the notch bias must serve.
- With If at each corner's If_c, the branch's null moves from 4402 MHz at slow_hot to 4694 MHz at fast_cold, because the current itself moves the gate capacitance. At one reference current the schematic null moves by only 20 MHz. The centring must count both.
- The spiral's capacitance to the substrate now comes from field solves (128.1 fF for Lf). The edge count that stood before it (203.4 fF) put the extracted null about 153 MHz lower.
