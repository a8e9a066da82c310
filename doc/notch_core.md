# notch_core

notch_core holds the active part of the third-order notch: the notch transistor Mn, the If mirror Mr and Mt, and the Cf bank. The spiral Lf will join it from node X to the gate of Mn in the cell `notch`. The sizes are a hand estimate from the first cut and stand in design/sizes.toml until the sizing tool writes that file.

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
| Mn | sg13_lv_nmos, 50 um, L 1 um, ng 8 | one finger at each end |
| Mt | sg13_lv_nmos, 32 um, L 0.5 um, ng 8 | one finger at each end of the mirror row |
| Mr | sg13_lv_nmos, 8 um, L 0.5 um, ng 2 | shared with Mt |
| Cf | 4 cap_cmim units of 9 um by 9 um (492 fF) | ring of 12 units |

Every transistor is one instance with ng fingers and rfmode 0. Dummies are separate instances with all terminals on vss.

## Layout

layout/notch_core.tcl draws the cell with the kit's Magic generators from build/layout/sizes.tcl, which hootir writes from the sizes. The Cf array sits on top, with the four active units in the centre of a 4 by 4 grid and one TopMetal2 wire from each unit to the src bus. Mn sits below it, centred, and the mirror row lies to its right in the order dummy, Mt, Mt, Mr, Mt, Mt, dummy, so that Mr and Mt share one centroid. A ring of substrate taps surrounds each row. The cell is 45.0 um by 63.2 um.

## Sign-off figures

The core bench (xschem/tb_core.sch) biases the gate at vdd through an ideal choke, drives it with an AC current at 4.25 GHz and feeds inotch with 85 uA from the supply. The values below come from `make signoff` on the extracted cell (signoff 1.6c, verdict OPEN, 2026-12-22).

| Corner | rgate_ohm | xgate_ohm | if_ma |
|---|---|---|---|
| tt | -13.16 | -122.51 | 0.372 |
| slow_hot | -10.14 | -122.90 | 0.348 |
| fast_cold | -17.55 | -122.07 | 0.399 |

On the schematic netlist the same bench gives -15.56 ohm and -130.96 ohm at tt (`signoff sim signoff/irlna.toml core --schematic`). The extraction adds 61 fF of wiring capacitance, 23 fF of it from src to vss, and splits every transistor into single fingers with drawn diffusion areas.

## Findings for the sizing

- The mirror gives 0.372 mA at tt from 85 uA, 9 % above the 1:4 width ratio, because Mt's drain sits near 0.7 V while Mr's sits at 0.45 V. The tool must set the ratio from table points at each device's own Vds.
- At tt the extracted gate cancels 13.2 ohm, short of the 16.5 ohm of a Q = 10 Lf. The notch needs a larger If or a different Cf.
- A gate reactance of -122.5 ohm resonates at 4.25 GHz with 4.59 nH. A 5 nH Lf would put the null near 4.07 GHz, so Cf or Lf has to move once the spiral is drawn.
- The extracted form differs from the schematic form, because every transistor is split into single fingers. The design review, R3, reports how far eight single-finger instances of Mn move the branch, and the design review table lists the difference under Known misses.
