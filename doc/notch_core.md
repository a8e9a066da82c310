# notch_core

notch_core holds the active part of the third-order notch: the notch transistor Mn, the If mirror Mr and Mt, and the Cf bank. The spiral Lf joins it from node X to the gate of Mn in the cell [notch](notch.md). The sizes are a hand estimate and stand in design/sizes.toml until the sizing tool writes that file. Mn, the Cf units and Lf differ from the plan's first cut, because the drawn Lf adds its own metal capacitance at the gate of Mn (see [notch](notch.md)).

## Circuit

Mn is a source follower with its drain on vdd and its gate biased at vdd through Lf. Cf runs from its source to ground, and the tail Mt sinks If from the same node (src). The gate then sees a capacitive impedance with a negative real part, which cancels the loss of Lf at the image frequency. A reference current into inotch sets If through the diode Mr, mirrored 1:4 by Mt.

| Port | Use |
|---|---|
| gate | gate of Mn, to Lf |
| inotch | reference current for If (0.1 mA nominal) |
| vdd | drain of Mn |
| vss | ground, tail, Cf bottom plates and substrate |

| Device | Size | Dummies |
|---|---|---|
| Mn | sg13_lv_nmos, 144 um, L 0.5 um, ng 72 | one finger at each end |
| Mt | sg13_lv_nmos, 32 um, L 0.5 um, ng 8 | one finger at each end of the mirror row |
| Mr | sg13_lv_nmos, 8 um, L 0.5 um, ng 2 | shared with Mt |
| Cf | 4 cap_cmim units of 10 um by 10 um (606 fF) | ring of 12 units |

Every transistor is one instance with ng fingers and rfmode 0. Dummies are separate instances with all terminals on vss.

## Layout

layout/notch_core.tcl draws the cell with the kit's Magic generators from build/layout/sizes.tcl, which hootir writes from the sizes. The Cf array sits on top, with the four active units in the centre of a 4 by 4 grid and one TopMetal2 wire from each unit to the src bus. Mn sits below it, centred, and the mirror row lies to its right in the order dummy, Mt, Mt, Mr, Mt, Mt, dummy, so that Mr and Mt share one centroid. A ring of substrate taps surrounds each row. The cell is 82.4 um by 63.1 um. It also writes build/layout/notch_core.pins.tcl with the places of its pins and of the M5 plane, which the cell notch reads.

## Sign-off figures

The core bench (xschem/tb_core.sch) biases the gate at vdd through an ideal choke, drives it with an AC current at 4.25 GHz and feeds inotch with 0.1 mA from the supply. The values below come from `make signoff` on the extracted cell (signoff 1.6c, verdict OPEN, 2026-12-23).

| Corner | rgate_ohm | xgate_ohm | if_ma |
|---|---|---|---|
| tt | -12.68 | -90.60 | 0.441 |
| slow_hot | -10.09 | -91.09 | 0.417 |
| fast_cold | -16.17 | -89.53 | 0.469 |

On the schematic netlist the same bench gives -17.77 ohm and -105.00 ohm at tt (`signoff sim signoff/irlna.toml core --schematic`). The extraction adds 121 fF of wiring capacitance, 32 fF of it from src to vss and 30 fF from the gate to vss, and splits every transistor into single fingers with drawn diffusion areas.

## Findings for the sizing

- The mirror gives 0.441 mA at tt from 0.1 mA, 10 % above the 1:4 width ratio, because Mt's drain sits well above Mr's. hootir.notch already gives the reference current for If_c at each device's own Vds (91.2 uA at tt), and the tool must set the ratio the same way.
- At tt the extracted gate alone shows -12.7 ohm against the 9.9 ohm of the 3 nH Lf at Q = 10. Seen through Lf and its 102 fF of metal at the gate, the notch cell keeps +1.0 ohm at its null (see [notch](notch.md)).
- The extracted form differs from the schematic form, because every transistor is split into single fingers. tests/test_notch.py measures how far this moves the branch (R3, 242 MHz down at tt), and the design review table lists the difference under Known misses.
