# Spiral inductor model

Every spiral of the LNA is the kit's two-terminal octagonal inductor2, drawn by the kit's KLayout PCell. The kit installs no field solver, so hootir.inductor computes the spiral's low-frequency inductance from the drawn geometry and the loss from a stated Q. Only the capacitance of the metal to the substrate comes from a field solve, an electrostatic one with FastCap2 (hootir.capacitance). models/inductor2.spice turns all three into a lumped subcircuit for ngspice.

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

### Solve

hootir.capacitance meshes the same segments that the inductance sum uses: every side of every turn, the crossovers with their TopMetal1 underpasses and the PCell's leads. Each segment becomes a solid at its own layer's height and thickness, mitred to its neighbours on the same layer. Where the path changes layer, a via column stands on the w by w landing of the lower metal next to the joint and carries a TopMetal2 pad, as the PCell draws its via squares. A panel that lies inside or on another solid of the net (a joint, a landing) is left out, so the panels cover the outer surface of the metal once.

The substrate is a ground plane at the bottom of the stack, solved by images: every panel is mirrored at z = 0, the mirror is a second conductor, and the capacitance to ground is C11 - C12 of the 2 by 2 matrix. The metal and its image are mirrors, so their own terms must agree once the solve has settled. fastcap2 does not report when its GMRES stops short, so a solve whose two terms differ by more than 1 % is refused. Each solve runs in a forked process of its own, because fastcap2 keeps state between solves in static memory, and a process that does not end cleanly voids its answer.

### Stack

The heights and permittivities come from the kit's typical ITF stack, read by hootir.stack. The format lists the layers from the top down, the dielectrics stack up from the substrate, and a conductor stands on the dielectric listed below it. A line that the reader does not know, a field that would make a dielectric conformal, or a layer that the stack does not hold is an error.

| Quantity | From the ITF stack |
|---|---|
| TopMetal1 | 6.83 to 8.83 um above the substrate |
| TopMetal2 | 11.63 to 14.63 um |
| Dielectrics up to the top of TopMetal2 | eleven layers, merged into one of 4.161 |
| Passivation | 0.4 um of nitride at 6.6 on the top of TopMetal2 |
| Above | air |

The ITF stack counts from the bottom of the trench, so both metals stand 0.4 um higher than in the kit's KLayout 2.5D view, which the inductance sum uses. L depends only on the distance between the metals, which both give as 5.3 um.

The layers are merged as follows. Every dielectric from the substrate to the top of TopMetal2 becomes one of their series permittivity, 4.161, which is exact for the area term and keeps the thin trench, field oxide and nitride layers near the substrate at their share. The passivation and the air above it stay as they are, as two dielectric interfaces: one at the top of TopMetal2, with the tops of the metal cut out of it, and one 0.4 um higher. Each interface reaches twice its height beyond the metal. The solve with the merged oxide everywhere is reported beside it. It is an upper estimate rather than a strict bound, because the thin passivation above the metal is stiffer than the oxide, and for Lf it lies 17 % above the stated solve.

### Mesh

The mesh is set by counts, never by time.

| Count | Value | Meaning |
|---|---|---|
| along | 16 | even panels along each solid |
| across | 4 | panels across each solid, finer at its edges |
| through | 2 | panels through each solid's thickness, finer at its edges |
| plane | 64 | least coarse cells a side of each interface |

An interface cell is split in four while it lies closer to the metal than its size, down to the least width over across (2.5 um for 10 um spirals). The coarse cell is that finest size times a power of two, so that every opening of a family is meshed alike next to the metal. FastCap2 runs with an expansion order of 4 and an iteration tolerance of 1e-4. Its cube partition is the deepest whose cubes are at least half the largest panel. With the partition that FastCap2 picks for itself and its default order of 2, a 200 um strip read 2.4 % high, and a coarse partition puts thousands of panels into the dense blocks of FastCap2's preconditioner, which it inverts cube by cube. The study in doc/studies/fastcap_settings.py moves one setting at a time on a one-turn spiral of d 60 um:

| Setting | Capacitance |
|---|---|
| stated (depth 5 by the rule, order 4, interfaces to twice their height) | 24.889 fF |
| partition depth 6, 7 and 8 | 24.891 fF (+0.008 %) |
| expansion order 6 | 24.893 fF (+0.015 %) |
| interfaces to four times their height | 24.896 fF (+0.029 %) |

The figures come from a run of the script on e37a746.

### Families and the committed file

The stage spirals and the smaller-Lf lever of the notch bias need capacitances of spirals that are not drawn yet (R19). `make spiral-cap` therefore solves every family of width, spacing and turns in design/spiral_families.toml at five openings, evenly from the least opening that the PCell draws to the 300 um limit of the inverse, and fits a quadratic in d. A d outside that range, or a spiral of a family not solved, is an error in the model file, the extraction and the branch model alike. It never falls back to the edge count. The generator also solves each drawn spiral at its own d and holds it to the fit within 2 %, solves it again with every mesh count doubled, with the merged oxide everywhere, and its turns alone with the merged oxide everywhere. It writes all of it to models/spiral_capacitance.toml with the stack's sha256, the merged permittivity and interfaces, the mesh settings and a sha256 of the solids of every solve.

The solves take about 13 minutes with three side by side and need up to 10 GB for the doubled mesh of Lf, so the file is committed. The build runs `hootir check-spiral-cap`, which fails when the file belongs to another stack, other mesh settings, other families or other drawn spirals, when the solids that hootir meshes now differ from those solved, or when a fit does not follow from its points. pytest reads the file rather than solving the spirals again.

The figures below come from the run of `make spiral-cap JOBS=3` whose output is models/spiral_capacitance.toml as committed in e37a746.

| Family (w 10 um, s 2.1 um) | Solved openings | Capacitance | Largest miss of the fit |
|---|---|---|---|
| 1 turn | 53.39 to 300 um | 22.9 to 99.6 fF | 0.16 % |
| 2 turns | 91.80 to 300 um | 59.6 to 152.3 fF | 0.26 % |
| 3 turns | 150.12 to 300 um | 117.9 to 204.2 fF | 0.07 % |
| 4 turns | 150.12 to 300 um | 152.9 to 258.6 fF | 0.12 % |

| Lf (3 turns, d 167.5 um) | Capacitance |
|---|---|
| Field solve, stated stack | 128.06 fF |
| Same, every mesh count doubled | 128.52 fF (+0.36 %) |
| Fit of its family at its d | 127.93 fF (-0.10 %) |
| Merged oxide everywhere | 149.94 fF |
| Edge count at Magic's rates (hootir.inductor) | 203.45 fF |
| Area alone at Magic's rate | 70.98 fF |
| Turns alone, merged oxide everywhere | 132.22 fF |
| Turns alone as one strip 34.2 um wide along the mean turn (Hammerstad and Jensen) | 139.95 fF |

The solve lies 75.4 fF (37 %) below the edge count that the model used before (R16). The edges that face a neighbouring turn 2.1 um away see that turn rather than the substrate. They are four of the six edges along the turns, and at Magic's perimeter rate they alone count about 76 fF. On the first-cut spiral of d 247 um the fit gives 173.7 fF, against 278.3 fF by the edge count, 236.4 fF by Magic on the metal alone and 96.5 fF by the area alone.

The edge count stays in hootir.inductor and in the report of every solve. Magic takes the PCell's no-fill layers over the spiral (126/23 and 134/23) as blockages of the edge fields, so on the kit's cell it counts the area alone, and the sign-off's own extraction of notch holds only that part of the spiral.

### Checks

| Test | Result |
|---|---|
| TopMetal2 strip, 800 um by 10 um, merged oxide everywhere, against Hammerstad and Jensen with its thickness correction (tests/test_capacitance.py) | 96.20 fF against 94.27 fF per length, +2.0 % with the strip's ends (limit 5 %) |
| Plate, 300 um square, 0.05 um thick, 6 um up in one dielectric, against the parallel-plate term with Palmer's edge term (tests/test_capacitance.py) | 619.97 fF against 628.52 fF, -1.4 % (limit 5 %) |
| Turns of Lf alone against one wide strip (tests/test_spiral_capacitance.py) | -5.5 % (limit 10 %) |
| Lf with every mesh count doubled (from the committed file) | +0.36 % (limit 2 %) |
| Lf between the area term and the edge count, and below the oxide-everywhere solve | holds |
| Cut interface cells and metal tops tile the interface of Lf | within 1e-9 |
| Metal and image own terms, every solve of the file | within 0.21 % of each other (limit 1 %) |

tests/test_stack.py and tests/test_spiral_capacitance.py also hold a missing, garbled or conformal stack, a layer that the stack does not hold and a mesh count of zero to errors with nothing written, and the committed file against a changed stack, mesh, family list, geometry, fit and drawn spiral.

## Model file

`hootir model-lib` writes models/inductor2.spice from design/sizes.toml and the committed field solves. It holds one subcircuit named for the kit device, with the kit symbol's three terminals (la, lb, sub) and its parameters w, s, d, nr_r and m. For each drawn width, spacing and turn count the file carries a quadratic in d of L by the sum, over 0.8 to 1.25 times the drawn d, and the quadratic in d of the capacitance from the solves. It holds where both fits hold, on the 0.01 um grid that it prints (150.12 to 209.37 um for Lf). The fit of L stays within 0.02 % of the sum, also between its samples. A geometry outside every fit, or m other than 1, gives an infinite L, and ngspice stops. The sign-off's [[rebuilt]] entry compares the committed file with the one that the build writes.

| Element | Value |
|---|---|
| L1 | the fitted L, plus lead |
| R1 | 2 pi 5.25 GHz L / 10 over the same L, with tc1 of TopMetal2 |
| C1, C2 | half the solved capacitance to the substrate at each end, times oxide |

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
| R4, the 3 nH Lf through sizes, schematic line and drawn d (tests/test_model_lib.py) | 3.0008 nH at the deck's d of 167.552 um |

The PCell figures in tests/cases/inductor_pcell.toml come from tests/cases/inductor_pcell_draw.py, which draws each geometry through KLayout and runs Magic on it. Its header gives the command.

## Limits

- L is the low-frequency inductance. Skin and proximity effects take a few percent off at 5 GHz and are not modelled, nor are the vertical vias.
- Q is constant with frequency, and the capacitance between turns is not modelled.
- The capacitance to the substrate is split evenly between the two ends, although the outer turn, near LA and LB alike, carries more of it than the inner one. The substrate is an ideal ground plane, with no resistance.
- At each via landing the top face of the TopMetal1 under the column is meshed on its own grid, which does not line up with the column's edge, so a few um2 of panels stay under the column and a fraction of an um2 is left open at each landing.
- The leads drawn outside the PCell count in the extraction (6.5 pH in notch, 6 um and 2.5 um of TopMetal1 from the pins), but the via stack and the M2 piece down to the gate pad do not. The schematic and the sizing do not count them yet.
- A round wire takes one filament a segment, so segments must be long against the wire. This matters only for the loop test.
