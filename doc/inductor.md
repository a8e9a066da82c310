# Spiral inductor model

Every spiral of the LNA is the kit's two-terminal octagonal inductor2, drawn by the kit's KLayout PCell. No field solver is installed, so hootir.inductor computes the spiral's low-frequency inductance from the drawn geometry and the loss from a stated Q, and models/inductor2.lib turns both into a lumped subcircuit for ngspice.

## Geometry

The segments follow the PCell's own formulas: every side of every turn on TopMetal2, the crossovers with their TopMetal1 underpasses, and the two TopMetal1 leads down to the pins LA and LB at the lower edge of the keep-out. The kit's d is the inner opening, flat to flat (R4 of the design review). One function pair, `outer_diameter` and `inner_diameter`, converts between inner and outer diameter, and the tool, the layout generator (through build/layout/sizes.tcl) and the model all use it.

| Quantity | Value |
|---|---|
| TopMetal2 | 3.0 um thick, centre 12.73 um above the substrate |
| TopMetal1 | 2.0 um thick, centre 7.43 um above the substrate |
| Outer diameter | d + 2 n w + 2 (n - 1) s |
| Least d | the PCell's own rule (`inductor_minD`), ported with its 0.01 um grid |

The heights come from the kit's BEOL stack of the KLayout 2.5D view. A d below the least opening is an error in hootir, where the PCell would silently draw the least one. layout/inductor2.py therefore measures the drawn keep-out against the outer diameter that hootir gives, and stops when they differ.

## Inductance

L is a partial-inductance sum in the manner of Greenhouse. Each segment is split into 6 filaments across its width and 2 through its thickness, with uniform current. A filament's own term uses the geometric mean distance of its rectangular cross-section, with the mean distance of the cross-section as the end term. Mutual terms come from Neumann's integral in closed form, for parallel filaments and for filaments at an angle, touching ones included. The sign follows the current directions.

The current-sheet expression of Mohan, Hershenson, Boyd and Lee ("Simple accurate expressions for planar spiral inductances", octagonal coefficients) is only the first guess of the inverse and is reported beside the sum.

| Spiral (w 10 um, s 2.1 um, 3 turns) | Sum, 3 um metal | Sum, zero thickness | Current sheet |
|---|---|---|---|
| d 247 um (first cut) | 4.706 nH | 4.857 nH | 4.999 nH |
| d 167.5 um (drawn Lf, 3 nH) | 3.000 nH | | 3.184 nH |

The sum reads 5.9 % below the expression for the first cut, and 2.8 % below it at zero thickness, which is within the expression's stated accuracy. The rest is the thickness that the expression leaves out (R15). The drawn Lf takes its d from the inverse, `hootir spiral --l-nh 3 --turns 3`. The expression gives the first opening, and secant steps on the sum settle it to 0.1 % within at most 6 sums (3 for Lf). The opening is then rounded to the 0.01 um grid.

## Loss

The series resistance is w L / Q with Q = 10 at 5.25 GHz and 27 C, so 9.895 ohm for the drawn 3 nH Lf. It follows the DC temperature coefficient of TopMetal2 (3800 ppm/K, no second-order term, from the SG13G2 process specification, section 2.13) applied to the whole resistance, which gives 7.376 ohm at -40 C and 12.076 ohm at 85 C.

## Capacitance to the substrate

The model counts the metal's area and all of its edges at the rates of the kit's Magic extraction rules (TopMetal2 3.233 aF/um2 and 31.175 aF/um, TopMetal1 5.649 aF/um2 and 37.383 aF/um), and leaves out TopMetal2 where it lies over TopMetal1. The drawn Lf comes to 203.4 fF, split between its two ends (290.5 fF for the 5 nH spiral of d 259.97 um that stood before it). Magic itself gives three different figures for the same metal, which bracket the model:

| Spiral (w 10, s 2.1, d 247, 3 turns) | Capacitance |
|---|---|
| hootir, area and edges | 278.3 fF |
| Magic, metal and vias alone | 236.4 fF |
| Magic, the kit's cell as drawn | 96.4 fF |
| hootir, area alone | 96.5 fF |

Magic takes the PCell's no-fill layers over the spiral (126/23 and 134/23) as blockages of the edge fields, so on the kit's cell it counts the area alone. The sign-off's own extraction of notch therefore holds about a third of the spiral's capacitance. On the metal alone, Magic shields the edges that face a neighbouring turn 2.1 um away and finds 15 % less than hootir. We keep all edges, because the two figures differ only in that shielding and no field solver is at hand to settle it. This is an open item of the model.

## Model file

`hootir model-lib` writes models/inductor2.lib from design/sizes.toml. It holds one subcircuit named for the kit device, with the kit symbol's three terminals (la, lb, sub) and its parameters w, s, d, nr_r and m. For each drawn width, spacing and turn count the file carries a quadratic in d of L by the sum, over 0.8 to 1.25 times the drawn d, and a line in d of the substrate capacitance. The fit of Lf stays within 0.02 % of the sum, also between its samples. A geometry outside every fit, or m other than 1, gives an infinite L, and ngspice stops.

| Element | Value |
|---|---|
| L1 | the fitted L, plus lead |
| R1 | 2 pi 5.25 GHz L / 10 over the same L, with tc1 of TopMetal2 |
| C1, C2 | half the substrate capacitance at each end, times oxide |

The instance parameter oxide (default 1) scales both capacitors. The project's extraction sets oxide=0, because its netlist holds the same capacitance as wiring capacitors (R5). The instance parameter lead (default 0) adds the inductance of the leads drawn outside the PCell, which the project's extraction takes from the same sum with those leads joined to the pins. The sign-off configuration loads the file through spice.include.

## Coupling

`coupling` returns M / sqrt(La Lb) of two drawn spirals from the same sum, with the second spiral turned by a multiple of 90 degrees and moved. Two copies of the drawn Lf side by side give -2.05 % at 300 um between centres, -0.73 % at 400 um and -0.074 % at 800 um (`coupling` with offsets (300, 0), (400, 0) and (800, 0)). Side by side in one plane, k is negative. The design review's figure for two 180 um spirals 250 um apart (0.9 %) is not reproduced. Two 2-turn spirals of 180 um outside give -1.41 % at 250 um between centres and -0.23 % with a 250 um gap.

## Checks

| Test (tests/test_inductor.py unless named) | Result |
|---|---|
| circular loop of round wire against mu0 R (ln(8R/a) - 1.75) | within 0.05 % |
| sum at zero thickness against the current-sheet expression, 3 turns | 2.84 % apart (limit 3 %) |
| coaxial loops against Maxwell's formula | within 0.06 % at three geometries |
| metal area against the kit's PCell, 1 to 5 turns | within 0.07 % (limit 0.2 %) |
| area capacitance against Magic on the kit's cell, 2 to 5 turns | within 1 % |
| model .ac at 5.25 GHz against j w L + R (tests/test_model_lib.py) | within 1 % |
| R4, 5 nH through sizes, schematic line and drawn d (tests/test_model_lib.py) | 5.0008 nH at the deck's d of 260.022 um |

The PCell figures in tests/cases/inductor_pcell.toml come from tests/cases/inductor_pcell_draw.py, which draws each geometry through KLayout and runs Magic on it. Its header gives the command.

## Limits

- L is the low-frequency inductance. Skin and proximity effects take a few percent off at 5 GHz and are not modelled, nor are the vertical vias.
- Q is constant with frequency, and the capacitance between turns is not modelled.
- The leads drawn outside the PCell count in the extraction (6.5 pH in notch, 6 um and 2.5 um of TopMetal1 from the pins), but the via stack and the M2 piece down to the gate pad do not. The schematic and the sizing do not count them yet.
- A round wire takes one filament a segment, so segments must be long against the wire. This matters only for the loop test.
