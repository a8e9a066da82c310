# notch_core

notch_core holds the active part of the third-order notch: the notch transistor Mn, the If mirror Mr and Mt, and the Cf bank. The spiral Lf joins it from node X to the gate of Mn in the cell [notch](notch.md). The sizes are a hand estimate and stand in design/sizes.toml until the sizing tool writes that file. Mn and the Cf units are smaller than in the plan's first cut, because the drawn Lf adds its own metal capacitance at the gate of Mn (see [notch](notch.md)).

## Circuit

Mn is a source follower with its drain on vdd and its gate biased at vdd through Lf. Cf runs from its source to ground, and the tail Mt sinks If from the same node (src). The gate then sees a capacitive impedance with a negative real part, which cancels the loss of Lf at the image frequency. A reference current into inotch sets If through the diode Mr, mirrored 1:4 by Mt.

| Port | Use |
|---|---|
| gate | gate of Mn, to Lf |
| inotch | reference current for If (0.085 mA nominal) |
| vdd | drain of Mn |
| vss | ground, tail, Cf bottom plates and substrate |

| Device | Size | Dummies |
|---|---|---|
| Mn | sg13_lv_nmos, 20 um, L 1 um, ng 8 | one finger at each end |
| Mt | sg13_lv_nmos, 32 um, L 0.5 um, ng 8 | one finger at each end of the mirror row |
| Mr | sg13_lv_nmos, 8 um, L 0.5 um, ng 2 | shared with Mt |
| Cf | 4 cap_cmim units of 7 um by 7 um (298 fF) | ring of 12 units |

Every transistor is one instance with ng fingers and rfmode 0. Dummies are separate instances with all terminals on vss.

## Layout

layout/notch_core.tcl draws the cell with the kit's Magic generators from build/layout/sizes.tcl, which hootir writes from the sizes. The Cf array sits on top, with the four active units in the centre of a 4 by 4 grid and one TopMetal2 wire from each unit to the src bus. Mn sits below it, centred, and the mirror row lies to its right in the order dummy, Mt, Mt, Mr, Mt, Mt, dummy, so that Mr and Mt share one centroid. A ring of substrate taps surrounds each row. The cell is 40.2 um by 51.4 um. It also writes build/layout/notch_core.pins.tcl with the places of its pins and of the M5 plane, which the cell notch reads.

## Sign-off figures

The core bench (xschem/tb_core.sch) biases the gate at vdd through an ideal choke, drives it with an AC current at 4.25 GHz and feeds inotch with 85 uA from the supply. The values below come from `make signoff` on the extracted cell (signoff 1.6c, verdict OPEN, 2026-12-23).

| Corner | rgate_ohm | xgate_ohm | if_ma |
|---|---|---|---|
| tt | -31.53 | -258.92 | 0.356 |
| slow_hot | -24.17 | -260.83 | 0.329 |
| fast_cold | -42.12 | -257.45 | 0.385 |

On the schematic netlist the same bench gives -39.52 ohm and -283.09 ohm at tt (`signoff sim signoff/irlna.toml core --schematic`). The extraction adds 46 fF of wiring capacitance, 20 fF of it from src to vss, and splits every transistor into single fingers with drawn diffusion areas.

## Findings for the sizing

- The mirror gives 0.356 mA at tt from 85 uA, 5 % above the 1:4 width ratio, because Mt's drain sits well above Mr's. The tool must set the ratio from table points at each device's own Vds.
- At tt the extracted gate alone shows -31.5 ohm, nearly twice the 16.5 ohm of a Q = 10 Lf. Through the 145 fF of spiral metal at the gate, the notch cell still keeps a positive net real part at its null (see [notch](notch.md)).
- The extracted form differs from the schematic form, because every transistor is split into single fingers. The design review, R3, reports how far eight single-finger instances of Mn move the branch, and the design review table lists the difference under Known misses.
