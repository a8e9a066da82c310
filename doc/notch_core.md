# notch_core

notch_core holds the active part of the third-order notch: the notch transistor Mn, the If mirror Mr and Mt, and the Cf bank. The spiral Lf joins it from node X to the gate of Mn in the cell [notch](notch.md). The sizes are those that `hootir centre` draws from the bias search's choice and corrects against the extracted notch (design/sizes.toml as committed in a68cc24, see [notch](notch.md), section Centring on the drawn notch).

## Circuit

Mn is a source follower with its drain on vdd and its gate biased at vdd through Lf. Cf runs from its source to ground, and the tail Mt sinks If from the same node (src). The gate then sees a capacitive impedance with a negative real part, which cancels the loss of Lf at the image frequency. A reference current into inotch sets If through the diode Mr, mirrored 1:8 by Mt.

| Port | Use |
|---|---|
| gate | gate of Mn, to Lf |
| inotch | reference current for If (0.063 mA at the nominal setting by the widths) |
| vdd | drain of Mn |
| vss | ground, tail, Cf bottom plates and substrate |

| Device | Size | Dummies |
|---|---|---|
| Mn | sg13_lv_nmos, 240 um, L 0.5 um, ng 120 | one finger at each end |
| Mt | sg13_lv_nmos, 64 um, L 0.5 um, ng 16 | one finger at each end of the mirror row |
| Mr | sg13_lv_nmos, 8 um, L 0.5 um, ng 2 | shared with Mt |
| Cf | 26 cap_cmim units of 4.28 um by 4.28 um (732 fF at tt), a 5 by 6 array with 4 holes | ring of 26 units and the 4 holes |

Every transistor is one instance with ng fingers and rfmode 0. Dummies are separate instances with all terminals on vss. The array of Cf is the one that `hootir.sizes.cap_array(26)` gives, with the four corners as holes, and its capacitance comes from the kit's MIM terms in hootir.notch (`mim_capacitance`) at tt.

## Layout

layout/notch_core.tcl draws the cell with the kit's Magic generators from build/layout/sizes.tcl, which hootir writes from the sizes. The Cf bank sits on top. Mn sits below it, centred, and the mirror row lies to its right in two-finger units in the order dummy, four of Mt, Mr, four of Mt, dummy, so that Mr and Mt share one centroid. A ring of substrate taps surrounds each row. With the sizes above the cell is 131.7 um by 58.4 um (the layout build of a68cc24, the bounds in build/layout/notch_core.pins.tcl). The generator also writes build/layout/notch_core.pins.tcl with the places of its pins and of the M5 plane, which the cell notch reads.

## Cf bank

Cf may hold any positive count of cap_cmim units, so that a correction of the notch can add or remove one unit at a time. The active units fill an array of R rows and C columns, common-centroid, inside a ring of dummy units. hootir.sizes chooses the array (`cap_array`) and writes it to build/layout/sizes.tcl as cf.rows, cf.columns and cf.holes (row:column pairs separated by commas, or none). The generator draws what it is given and stops when the array does not hold cf.units or a hole lies off its edge.

### Array

Among the arrays with R <= C <= R + 2 that hold the units, the tool keeps those whose spare slots (the holes) are even in count and no more than the slots on the array's edge. It takes the least R x C, then the least C - R. The holes are the edge slots farthest from the centre of the array, corners first, taken in pairs that are symmetric about the centre, so the centroid of the active units stays at the centre. Pairs at the same distance are taken in the order of their first slot, which makes the choice repeatable. Every hole holds a dummy unit.

| Units | Array | Holes (row:column) | Dummies |
|---|---|---|---|
| 4 | 2 x 2 | none | 12 |
| 5 | 3 x 3 | the four corners | 20 |
| 62 | 8 x 8 | 0:0, 7:7 | 38 |
| 63 | 7 x 9 | none | 36 |
| 65 | 9 x 9 | 16, four at each corner (three along the row, one along the column) | 56 |
| 100 | 10 x 10 | none | 44 |

Note that an odd count needs an odd R and an odd C for the holes to pair, so an odd count just above R x R can cost many holes (65 units take a 9 x 9 array).

### Plates and ties

All bottom plates sit on one M5 plane on vss. The plane covers the bank, and a strip of it, at most 20 um high, runs along its lower edge to the tie straps of the two guard rings and to the M5 link from Cn in the cell above. Metal5 that carries no MIM must have slits once it is wider than 30 um in both directions, and a plane as wide as the transistor rows beside a small bank broke that rule (17 units of 3 um), hence the strip. The pin file gives the strip as core(plane).

The top plate of each ring unit runs out on a TopMetal1 tab to a TopVia1 on the plane. A hole lies on the array's edge, so its top plate joins a ring unit with a straight TopMetal1 tie. A hole in the first or last row joins the ring unit below or above it, and any other hole joins the ring unit beside it in its row. The tie never passes an active top plate, and every dummy ends up on vss.

### Source net

Every active unit carries a TopVia2 pad at its centre, with two by two cuts where the plate and the row bus are 3.86 um wide or more, else one cut. A TopMetal2 bus runs along each row over the pads, from its first to its last active unit and at least across the trunks. TopMetal2 trunks over the centre column (C odd) or the two centre columns (C even) join the row buses and run down to the hub, where a via stack lands on the M3 src bus over the transistor rows.

### Pitch

The unit pitch along each axis is the largest of the following, rounded up to 10 nm:

| Term | Reason |
|---|---|
| unit + 1.8 um | MIM space, and TopMetal1 space (1.64 um) between the top plates, which the kit draws 0.2 um inside the MIM |
| plate / 2 + 1.64 um + tie / 2 | a hole's tie clear of the active top plates beside it |
| tie + 1.64 um | ring tabs and ties side by side |
| 4.0 um | a row bus or trunk of TopMetal2 (2.0 um at least) and its space (2.0 um) |

Ties and tabs are 2.0 um wide, or as wide as the top plate when it is narrower. Row buses and trunks are the pitch less 2.0 um, up to 3.86 um. The top plate must take one TopVia2 pad (1.9 um), so the least unit is 2.3 um. A smaller unit stops the generator with a message and no GDS, as does a unit that the kit's cap_cmim refuses (below 2 um).

### Checks of the bank

The runs below were made on d865c91 and used temporary copies of the sizes of that time (the hand estimate, with Mn of 144 um) with only the Cf entries changed, each built with `make SIZES=<copy> schematics layout` and judged with `signoff run signoff/irlna.toml --only drc,lvs` (signoff 1.6c). notch_core and notch passed DRC and LVS in every row. The runs were not repeated with the centred sizes, so the cell sizes in the table are those of the hand estimate.

| Cf | Array | notch_core | notch |
|---|---|---|---|
| 4 units of 10 um | 2 x 2, no holes | 82.380 x 63.075 um | 295.960 x 366.035 um |
| 62 units of 4 um | 8 x 8, 2 holes | 82.380 x 73.875 um | 295.960 x 376.835 um |
| 63 units of 4 um | 7 x 9, no holes | 82.380 x 68.075 um | 295.960 x 371.035 um |
| 62 units of 2.3 um | 8 x 8, 2 holes | 82.380 x 56.875 um | 295.960 x 359.835 um |

The same runs passed for 1, 2, 3, 5, 7, 10, 11, 12, 14, 17, 19, 50, 65, 101 and 110 units of 3 um, 55 and 80 units of 4 um, 33 units of 3.5 um, 100 units of 5 um, 62 units of 2.5 um, 62 units of 3 um by 5 um, 63 units of 5 um by 3 um and 9 units of 9 um.

In the same runs, a bank of 8 units of 20 um made notch_core 132.6 um wide. With the notch's floorplan of that time it reached Cn and shorted x to vss, which LVS of notch caught. layout/notch.tcl now holds Cn and its lead clear of the core as drawn and stops otherwise. A generator with the ties of the holes left out gave an LVS failure of notch_core, with the top plates of the holes as nets of their own.

## Sign-off figures

The core bench (xschem/tb_core.sch) biases the gate at vdd through an ideal choke, drives it with an AC current at 4.25 GHz and feeds inotch from notch_bias at the nominal setting (nset = 4). The sign-off runs the extracted notch_core with the schematic of notch_bias, which has no layout yet. The values below come from `signoff run signoff/irlna.toml` on the sources of a68cc24 (signoff 1.6c, build/signoff/irlna/spec/values.csv).

| Corner | rgate_ohm | xgate_ohm | if_ma |
|---|---|---|---|
| tt | -7.96 | -58.75 | 0.583 |
| slow_hot | -6.33 | -59.01 | 0.540 |
| fast_cold | -9.84 | -58.37 | 0.594 |

The hand estimate showed -12.66, -10.08 and -16.14 ohm with 0.1 mA from an ideal source (`make signoff` on f6bcf15). The wider Mn (240 against 144 um) and the larger Cf (732 against 606 fF at tt by the kit's MIM terms in hootir.notch) give less negative resistance per mA, and the smaller Lf of the centred notch has less loss to cancel (6.596 ohm at Q = 10 against 9.895 ohm, `.venv/bin/hootir spiral --l-nh 2 --turns 2` and `--l-nh 3 --turns 3` on a68cc24).

## Findings for the sizing

- The mirror gives 0.583 mA at tt (the table above) from about 0.063 mA (design/sizes.toml), near 9.3 times the reference where the widths give 8, because Mt's drain sits well above Mr's. The centring takes the mirror from the tables at each device's own Vds, and its drawn If agrees with the model within 2.1 % at every corner (design/centring.toml as committed in a68cc24).
- The extraction splits every transistor into single fingers with drawn diffusion areas, and in the extracted notch the wiring adds 71 fF from the gate to ground (vss and vdd), 17 fF from the gate to src and 86 fF from src to ground (build/extraction/notch.spice of a68cc24). Before the correction these put the drawn null 237 to 281 MHz below the model's (round 1 of design/centring.toml as committed in a68cc24), which the centring takes out.
- The extracted form differs from the schematic form, because every transistor is split into single fingers. tests/test_notch.py measures how far this moves the branch (R3), and the design review table lists the difference under Known misses.
