# notch

notch is the complete third-order notch that hangs at node X: the spiral Lf from node X to the gate of Mn, the notch core (Mn, the If mirror and the Cf bank), and Cn from node X to ground. It is the first cell with a spiral, so it carries the flow that every spiral of the LNA will use: the kit's PCell draws the spiral, the kit's KLayout deck does its LVS, and the simulated netlist is the project's own extraction.

## Circuit

| Port | Use |
|---|---|
| x | node X, the end of Lf and the top plate of Cn |
| inotch | reference current for If (0.085 mA nominal) |
| vdd | drain of Mn |
| vss | ground, substrate and the spiral's substrate terminal |

| Device | Size |
|---|---|
| Lf | inductor2, w 10 um, s 2.1 um, d 259.97 um, 3 turns (5.00 nH by the sum, 16.49 ohm at Q = 10) |
| Cn | cap_cmim, 16 um by 16 um |
| xcore | notch_core: Mn 20 um, L 1 um, ng 8; Cf 4 units of 7 um; Mr 8 um and Mt 32 um, L 0.5 um |

The sizes are a hand estimate (design/sizes.toml). The drawn Lf adds about 145 fF of its own metal at the gate of Mn, which the first cut of the plan did not count. With the first cut's Mn of 50 um and Cf units of 9 um, the extracted null fell below 3.5 GHz. Mn and Cf were cut on one ngspice sweep of the schematic branch at tt, slow_hot and fast_cold, which put the schematic null at 4.24 to 4.28 GHz. Cn is the first size that put the pole of this cell alone near 5.25 GHz. The rest of node X (M1c, Ld1 and the Lc path) will take part of Cn once stage 1 and stage 2 exist. The sizing tool replaces all of these.

## Layout

layout/inductor2.py draws Lf with the kit's KLayout PCell from build/layout/sizes.tcl and writes build/layout/lf.gds with a pin file. It stops when the PCell's keep-out differs from the outer diameter that hootir gives for d, because the PCell raises a d below its least opening without a word. layout/notch.tcl reads lf.gds and notch_core.gds as they are (`gds readonly true`) and places them:

- The spiral sits with its pins on the lower edge of its keep-out. Both pins are TopMetal1, 10 um wide, 52.2 um apart.
- notch_core is turned over below LB, so that the gate pad of Mn faces the pin. The M2 pad grows into a via stack up to TopMetal1, and a 10 um TopMetal1 lead joins it to LB.
- Cn sits under LA. Its top plate is TopMetal1 in the kit's cell, so the lead from LA runs straight onto it. An M5 strip joins its bottom plate to the M5 plane under the Cf bank, which is on vss.
- Each port is labelled on a square of its own metal in the top cell, and the net between LB and the gate carries the label gate.

The cell is 388.4 um by 446.8 um, nearly all of it the spiral and its keep-out.

## Extraction

Magic cannot extract inductor2. It reads the spiral as metal from x to the gate, so the sign-off names the project's own netlist as the cell's `extracted`, and the sign-off's LVS of notch goes through the kit's KLayout deck.

1. layout/extract_notch.tcl reads notch.gds, deletes the one inductor2 use, flattens the rest and extracts it with the settings of the sign-off's own Magic run (devices, coupling and substrate capacitance, no resistance).
2. `hootir extract-notch` marks every transistor pre_layout=0 as the sign-off does, and adds one inductor2 instance with oxide=0 and the spiral's substrate capacitance (hootir.inductor, 290.5 fF) as two wiring capacitors of 145.2 fF at x and at the gate. The instance also carries the TopMetal1 leads that layout/notch.tcl draws from the pins (build/layout/notch.leads.tcl), 6.5 pH by the sum with the spiral. It stops when a port or a spiral end is not a net of Magic's netlist.

The sign-off's pex item compares this netlist with the schematic (devices, nets and the spiral's w, s, d and nr_r) and requires at least half of the capacitance that Magic finds. The project's netlist holds 343.8 fF against Magic's 152.4 fF, because Magic counts the spiral's area alone (see [Spiral inductor model](inductor.md), section Capacitance to the substrate). tests/test_extraction.py holds the difference to the model's edge term within 3 fF (R5).

## Bench zin

xschem/tb_zin.sch drives node X with an AC current through an ideal choke from vdd and feeds inotch with 85 uA from the supply, so If is set through the mirror. It sweeps 3.5 to 6 GHz in 1 MHz steps and prints:

| Figure | Meaning |
|---|---|
| f_zero_mhz | the null, from a parabola in abs(Z)^2 through the least grid point and its neighbours |
| r_zero_ohm | the real part of Z at the null, between its two grid points |
| f_pole_mhz | the pole with Cn and the spiral's end capacitance, from a parabola in 1/abs(Z)^2 |

An extreme that lies at an end of the sweep has no parabola, and its figures are not printed. tests/test_zin_bench.py runs the bench's own control block on a series R, L, C branch with a shunt C and holds the figures against a 1 kHz grid of the same network within 0.05 MHz, 0.02 ohm and 0.5 MHz.

The three rows are stretch rows without bounds. The figures below come from `make signoff` on the extracted notch (signoff 1.6c, verdict OPEN, 2026-12-23), and the schematic column from `signoff sim signoff/irlna.toml zin --schematic`.

| Corner | If | f_zero_mhz | r_zero_ohm | f_pole_mhz | Schematic f_zero_mhz, r_zero_ohm |
|---|---|---|---|---|---|
| tt | 0.356 mA | 4147.3 | 7.99 | 5189.2 | 4262.3, 7.25 |
| slow_hot | 0.329 mA | 4121.7 | 12.14 | 5156.8 | 4236.4, 11.65 |
| fast_cold | 0.385 mA | 4168.8 | 1.60 | 5240.0 | 4284.0, 0.51 |

## Findings for the sizing

- The null sits 81 to 128 MHz below the image in the extraction, about 115 MHz lower than in the schematic at every corner, from the wiring capacitance, the split fingers of Mn and the outside leads. It moves by only 47 MHz over the three corners, because the MIM and gate capacitances drift against each other here.
- The net real part at the null stays positive at every corner, so the loss of Lf is not cancelled at If = 0.33 to 0.39 mA. The core bench shows -31.5 ohm at the gate of Mn at tt, but the 145 fF of spiral metal at the gate divides it down as seen through Lf.
- The spiral's capacitance is the largest single term at node X and at the gate of Mn. The open question of its edge term (290 fF by the model against 236 fF that Magic's rules give on the metal alone, on the first-cut spiral) moves the null by tens of MHz.
