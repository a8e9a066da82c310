# notch

notch is the complete third-order notch that hangs at node X: the spiral Lf from node X to the gate of Mn, the notch core (Mn, the If mirror and the Cf bank), and Cn from node X to ground. It is the first cell with a spiral, so it carries the flow that every spiral of the LNA will use: the kit's PCell draws the spiral, the kit's KLayout deck does its LVS, and the simulated netlist is the project's own extraction.

## Circuit

| Port | Use |
|---|---|
| x | node X, the end of Lf and the top plates of Cn |
| inotch | reference current for If from notch_bias (0.063 mA at the nominal setting by the widths) |
| vdd | drain of Mn |
| vss | ground, substrate and the spiral's substrate terminal |

| Device | Size |
|---|---|
| Lf | inductor2, w 10 um, s 2.1 um, d 221.96 um, 2 turns (1.9997 nH by the sum, 6.596 ohm at Q = 10) |
| Cn | 2 cap_cmim units of 26.56 um by 26.56 um in parallel |
| xcore | notch_core: Mn 240 um, L 0.5 um, ng 120; Cf 26 units of 4.28 um; Mr 8 um and Mt 64 um, L 0.5 um |

The sizes are the bias search's choice as drawn and centred by `hootir centre` (design/sizes.toml as committed in a68cc24, section Centring on the drawn notch below). The search chose Lf of 2 nH, Mn of 240.6 um and Cf of twice the gate capacitance of Mn, and Cn of 37.59 um a side (2.13 pF at tt) for the chain's peak at 5.25 GHz (design/notch_bias.toml). The L and R of Lf come from `.venv/bin/hootir spiral --l-nh 2 --turns 2`, and the capacitance of Cn from the kit's MIM terms in hootir.notch. The drawn Mn keeps whole fingers of 2 um, Cn is split into two units because the kit's cap_cmim is at most 30 um a side, and the count and unit of Cf and the generator's resistor come from the correction against the extracted notch. The hand estimate that came before (Lf of 3 nH, Mn of 144 um, Cf of 4 units of 10 um) is the first cut of design/irlna.toml, from which the search measures its costs.

## Layout

layout/inductor2.py draws Lf with the kit's KLayout PCell from build/layout/sizes.tcl and writes build/layout/lf.gds with a pin file. It stops when the PCell's keep-out differs from the outer diameter that hootir gives for d, because the PCell raises a d below its least opening without a word. layout/notch.tcl reads lf.gds and notch_core.gds as they are (`gds readonly true`) and places them:

- The spiral sits with its pins on the lower edge of its keep-out. Both pins are TopMetal1, 10 um wide, with their centres 12.1 um apart for the drawn 2-turn Lf (build/layout/lf.pins.tcl).
- notch_core is turned over below LB, so that the gate pad of Mn faces the pin. The M2 pad grows into a via stack up to TopMetal1, and a 10 um TopMetal1 lead joins it to LB.
- Cn is a row of separate cap_cmim units, as many as the sizes' `notch.cn.units`, each its own device, as in the schematic (Cn1 to CnN). The row's right edge sits under LA, or 3 um clear of the core where the core reaches past LA, as Mn of many fingers does. A TopMetal1 lead 5 um wide runs from LA above the core and over the upper edges of the units' top plates, which are TopMetal1 in the kit's cell, and so joins them. The bottom plates sit on one M5 plate.
- An M5 link 3 um wide joins that plate to the M5 strip along the lower edge of the core's plane, which is on vss. Where the plate and the strip share a height the link runs straight across, and otherwise a leg under the plate's right edge takes it to the strip.
- The script holds Cn, its lead and its link to the outline of the core as drawn, and stops without a GDS when Cn or the lead would lie on the core, or the link would enter it off the plane strip, since either would short x to vss.
- Each port is labelled on a square of its own metal in the top cell, and the net between LB and the gate carries the label gate.

With the centred sizes the cell is 326.2 um by 391.6 um, as wide as the spiral's keep-out, and notch_core is 131.7 um by 58.4 um (the layout build of a68cc24, build/layout/notch.gds and notch_core.gds). With the hand estimate and its 3-turn Lf the cell was 296.0 um by 366.0 um.

## Extraction

Magic cannot extract inductor2. It reads the spiral as metal from x to the gate, so the sign-off names the project's own netlist as the cell's `extracted`, and the sign-off's LVS of notch goes through the kit's KLayout deck.

1. layout/extract_notch.tcl reads notch.gds, deletes the one inductor2 use, flattens the rest and extracts it with the settings of the sign-off's own Magic run (devices, coupling and substrate capacitance, no resistance).
2. `hootir extract-notch` marks every transistor pre_layout=0 as the sign-off does, and adds one inductor2 instance with oxide=0 and the spiral's capacitance to the substrate (117.4 fF for the drawn 2 nH Lf, the fit of the committed field solves at the drawn d) as two wiring capacitors of 58.7 fF at x and at the gate (build/extraction/notch.spice of a68cc24). The instance also carries the TopMetal1 leads that layout/notch.tcl draws from the pins (build/layout/notch.leads.tcl). Only metal that carries the current of Lf in series between the label of x and the gate counts, which is the pin of LA down to the label of x and the lead from LB down to the via stack of the gate. The lead from LA on to Cn is a branch of node x and stays out. For the drawn 2-turn Lf the two pieces add 1.43 pH by the sum with the spiral (the same extraction). For the earlier 3-turn Lf they added 2.91 pH, and 6.55 pH while the LA piece still ran on to Cn. It stops when a port or a spiral end is not a net of Magic's netlist, and when the committed field solves do not cover the drawn spiral or no longer belong to the design.

No netlist holds the inductance of the lead from LA to Cn, because Magic extracts none and the lead file leaves it out. In the layout build of a68cc24 the core reaches 63.4 um past LA, so that lead runs in TopMetal1 5 um wide for 80.3 um to the middle of the first unit and 94.5 um to the middle of the row. By the partial-inductance sum of hootir.inductor that is 59 pH and 72 pH. In series with the 2.12 pF of Cn at tt it makes Cn look 10 to 12 % larger at 4.25 GHz and 16 to 20 % larger at 5.25 GHz, which the sizing must count until the extraction holds it.

The sign-off's pex item compares this netlist with the schematic (devices, nets and the spiral's w, s, d and nr_r) and requires at least half of the capacitance that Magic finds. The project's netlist holds 342.8 fF against Magic's 281.6 fF (`signoff run signoff/irlna.toml` and `pytest -s tests/test_extraction.py` on a68cc24), because Magic counts the spiral's area alone (see [Spiral inductor model](inductor.md), section Capacitance to the substrate). tests/test_extraction.py holds the difference to what the field solve adds to that area within 3 fF (R5).

## Bench zin

xschem/tb_zin.sch drives node X with an AC current through an ideal choke from vdd and feeds inotch from notch_bias with nset at 4, the nominal setting, so If is set at each corner by the generator and the mirror as drawn. Mn's drain takes its supply through a 0 V source, whose current the bench prints as if_ma. It sweeps 3.5 to 8 GHz in 1 MHz steps and prints:

| Figure | Meaning |
|---|---|
| f_zero_mhz | the null, from a parabola in abs(Z)^2 through the least grid point and its neighbours |
| r_zero_ohm | the real part of Z at the null, between its two grid points |
| f_pole_mhz | the pole with Cn and the spiral's end capacitance, from a parabola in 1/abs(Z)^2 |

An extreme that lies at an end of the sweep has no parabola, and its figures are not printed. tests/test_zin_bench.py runs the bench's own control block on a series R, L, C branch with a shunt C and holds the figures against a 1 kHz grid of the same network within 0.05 MHz, 0.02 ohm and 0.5 MHz.

notch_null_frequency is a binding row of signoff/irlna.toml with the bounds 4185 and 4315 MHz at every corner, the window within which the chain keeps 20 dB of rejection (R13). The other two rows are stretch rows without bounds. Because the bench holds notch_bias, which has no layout yet, the sign-off runs the extracted notch with the schematic of notch_bias and marks the row as met on the schematic. The row therefore stands in signoff/pending until notch_bias is laid out.

The figures below come from `signoff run signoff/irlna.toml` on the sources of a68cc24 (signoff 1.6c, verdict OPEN).

| Corner | if_ma | f_zero_mhz | r_zero_ohm | f_pole_mhz |
|---|---|---|---|---|
| tt | 0.583 | 4259.1 | +0.00 | 4876.1 |
| slow_hot | 0.540 | 4237.5 | +2.45 | 4858.3 |
| fast_cold | 0.594 | 4244.6 | -3.17 | 4930.0 |

The pole sits near 4.9 GHz, because Cn is 2.12 pF at tt where the hand estimate had 0.4 pF. Until 372dc9c the bench fed inotch from an ideal 0.1 mA source, and the hand estimate's extracted null sat between 4187.0 and 4195.9 MHz (`make signoff` on f6bcf15).

## Centring on the drawn notch

The bias search centres each candidate in the model, but the drawn notch puts its null elsewhere. Magic splits Mn into single-finger instances, each with the model's own capacitances, and the wiring adds 71 fF from the gate to ground (vss and vdd), 17 fF from the gate to the source of Mn and 86 fF from that source to ground (build/extraction/notch.spice of a68cc24). `hootir centre` (`make centre JOBS=3`) therefore carries the choice to drawn sizes and closes the loop through the extraction (R2). design/centring.toml records every round, and design/sizes.toml is written from its last.

### Drawn sizes

- Mn takes the nearest even count of 2 um fingers, 120 for the choice's 240.6 um.
- Cn keeps the choice's capacitance in as few units as the kit's 30 um cap_cmim allows, two of 26.56 um.
- Mt is 8 times Mr (the design file's `[centring] mirror_ratio`), so that notch_bias gives about 0.063 mA rather than the 0.17 mA that the choice's Mt of 1:4 takes at tt (design/notch_bias.toml). At 1:4 the diode Mr held inotch so high that the legs of the setting mirror left saturation at slow_hot, and the drawn If there fell to 0.78 of what the generator's law gives (a first run of `make centre`).
- The unit leg of the setting mirror takes the count of 2 um fingers that keeps the generator's core near the law's own 12.5 uA (3 fingers, with a core of 10.5 uA in design/sizes.toml). The length of the generator's rppd then sets the core current on the 10 nm grid.
- The Cf unit is the largest square on the 10 nm grid whose one step moves the null by at most 16.25 MHz at every corner, an eighth of the window. The tool takes the null's slope against Cf at each corner and the current it draws there. Where a corrected round breaks the rule, the unit is chosen again.

### Rounds

Each round draws and extracts the notch in build/centring/round_N through the Makefile's `drawn-notch` target, then runs one ngspice .ac of the extracted notch fed by notch_bias at setting 4 at each corner (hootir/templates/drawn_zin.sp.j2). The deck finds the null as the zin bench does. The tool then fits two terms at each corner, a capacitance from the gate of Mn to ground and a resistance in series with Lf, which put the model's null of the cell and its real part on the drawn ones at the drawn current. The drawn If over the model's is kept as a third term. With these terms the tool re-centres the notch: it picks the Cf count of least worst-corner null error, with If at tt set to cancel the whole loss (the choice's fraction of 1), and the generator's resistor that gives that If.

Each round also solves If_osc again with the corrected chain, at Q 10 at every corner, at Q 14 at -40 C at fast_cold and at the metal's ceiling at -40 C at every corner, and ends in an error when the maximum setting is not 25 % clear in one of the first two kinds of case. The loop stops when the Cf count, its unit and the core current (within 0.5 %) settle. It ends in an error that prints each round's drawn nulls, and writes nothing, after four rounds or when the settled null at tt lies outside the window. It also ends in an error when the drawn If lies more than 5 % off the generator's law at a corner.

design/centring.toml as committed in a68cc24 records the three rounds of `make centre JOBS=3` on the sized node X, and `hootir check-centring` replays them on the sources of a68cc24. In each row the prediction was made before the round was drawn, with the terms of the round before, and the rejection of the drawn notch is the chain's with the terms fitted to it.

| Round | Cf | rs | Corner | Predicted null | Drawn null | Drawn If | Gate term | Series term | Predicted rejection | Rejection as drawn |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 22 of 6.59 um | 42.85 um | tt | 4271.7 MHz | 4008.9 MHz | 0.713 mA | 93.7 fF | +0.18 ohm | 36.5 dB | 11.7 dB |
| | | | slow_hot | 4280.7 MHz | 4000.2 MHz | 0.661 mA | 95.5 fF | +0.13 ohm | 19.8 dB | 9.9 dB |
| | | | fast_cold | 4219.4 MHz | 3982.6 MHz | 0.726 mA | 92.7 fF | +0.22 ohm | 21.7 dB | 11.7 dB |
| 2 | 25 of 4.46 um | 53.20 um | tt | 4260.2 MHz | 4244.0 MHz | 0.589 mA | 99.1 fF | +0.18 ohm | 42.8 dB | 46.9 dB |
| | | | slow_hot | 4235.7 MHz | 4223.1 MHz | 0.546 mA | 99.3 fF | +0.18 ohm | 20.5 dB | 20.1 dB |
| | | | fast_cold | 4249.6 MHz | 4228.7 MHz | 0.600 mA | 99.9 fF | +0.12 ohm | 22.5 dB | 22.5 dB |
| 3 | 26 of 4.28 um | 53.80 um | tt | 4261.2 MHz | 4259.1 MHz | 0.583 mA | 99.8 fF | +0.17 ohm | 42.0 dB | 43.8 dB |
| | | | slow_hot | 4239.3 MHz | 4237.5 MHz | 0.540 mA | 99.8 fF | +0.18 ohm | 20.5 dB | 20.4 dB |
| | | | fast_cold | 4247.2 MHz | 4244.6 MHz | 0.594 mA | 100.8 fF | +0.11 ohm | 22.4 dB | 22.5 dB |

- Before the correction the drawn null lay 237 to 281 MHz below the model's at every corner, and the drawn notch kept 9.9 to 11.7 dB of rejection.
- The gate term is 93 to 101 fF at every corner and the series term under 0.22 ohm, so the extraction mostly adds capacitance at the gate. The correction halved Cf and took the unit from 6.59 um to 4.28 um to keep the step rule.
- Round 2 missed its prediction by 13 to 21 MHz, because the gate term does not carry over exactly to a bank of half the capacitance (it grew by 4 to 7 fF). Round 3 took Cf to 26 units of 4.28 um, 4.1 % less capacitance than round 2 (732 against 764 fF at tt by the kit's MIM terms), lengthened the resistor by 1.1 %, and met its prediction within 2.7 MHz.
- The drawn If is within 2.1 % of the model's at every corner.

### The centred notch

The figures of the settled notch, with the terms of round 3, from design/centring.toml as committed in a68cc24:

| Corner | If at nset 4 | Null | Error | R at null | Predicted rejection | One Cf unit | Notch supply at nset 7 |
|---|---|---|---|---|---|---|---|
| tt | 0.583 mA | 4259.1 MHz | +9.1 MHz | +0.00 ohm | 43.8 dB | -14.2 MHz | 0.831 mA |
| slow_hot | 0.540 mA | 4237.5 MHz | -12.5 MHz | +2.45 ohm | 20.4 dB | -13.1 MHz | 0.777 mA |
| fast_cold | 0.594 mA | 4244.6 MHz | -5.4 MHz | -3.17 ohm | 22.5 dB | -15.4 MHz | 0.840 mA |

The worst corner is slow_hot, 12.5 MHz below the image, which leaves 52.5 MHz to the window's edge. The nulls spread over 21.6 MHz. Centring the middle of the three exactly would need about an eighth of a unit, so the count of least worst-corner error leaves the middle 1.7 MHz low. The least predicted rejection is 20.4 dB at slow_hot, 0.4 dB over the row, where the drawn If leaves +2.45 ohm at the null. The notch draws at most 0.84 mA at the maximum setting, inside the 1.7 mA that the search allows it.

The drift of the null from tt, term by term, puts each term of the corner alone into the tt notch:

| Corner | MIM of Cf and Cn | Mn and the mirror | Loss of Lf | Drawn terms | All together |
|---|---|---|---|---|---|
| slow_hot | -34.7 MHz | +30.2 MHz | -11.1 MHz | -0.1 MHz | -21.6 MHz |
| fast_cold | +39.5 MHz | -47.7 MHz | +1.3 MHz | -2.7 MHz | -14.5 MHz |

The MIM corner moves the null by 35 to 40 MHz either way, and the devices, at each corner's own current, take back 30 MHz at slow_hot and 48 MHz at fast_cold. At fast_cold the devices overshoot the MIM by 8 MHz, and at slow_hot the hot loss of Lf takes the null another 11 MHz down, so both corners sit below tt and slow_hot is the worst.

| Case | If at nset 7 | If_osc | Oscillation setting | If_osc over the maximum |
|---|---|---|---|---|
| tt, slow_hot and fast_cold, Q 10 | 0.729, 0.676, 0.743 mA | none up to the tables' range | | |
| fast_cold, Q 14 at -40 C | 0.743 mA | 2.263 mA | 37.7 | +204.7 % |
| tt, metal ceiling at -40 C | 0.729 mA | none | | |
| slow_hot, metal ceiling at -40 C | 0.676 mA | 1.669 mA | 29.1 | +147.1 % |
| fast_cold, metal ceiling at -40 C | 0.743 mA | 1.955 mA | 31.5 | +163.2 % |

These cases hold with the first cut of stage 2 at node X. With stage 1 and the notch alone, node X rings at fast_cold at the nominal and the maximum setting, so the stability of the LNA rests on the loss that stage 2 presents at node X.

The range holds in every binding case. At the metal's ceiling the loop would ring 147.1 % above the maximum setting at slow_hot and 163.2 % at fast_cold, far beyond the 25 % that the binding cases keep, and not at all in the tables' range at tt, so no listed miss arises. The ceiling case at fast_cold with the drawn terms rises from the +125.9 % of the search's choice.

### Checks

tests/test_centring_drawn.py runs the tool's deck on the extracted notch that the build made from design/sizes.toml. The figures come from `pytest -s tests/test_centring_drawn.py` on a68cc24.

| Check | Tool | Second figure | Limit |
|---|---|---|---|
| Predicted null of round 3, slow_hot | 4239.27 MHz | 4237.50 MHz, ngspice on the extraction | 15 MHz |
| Predicted null of round 3, fast_cold | 4247.19 MHz | 4244.57 MHz | 15 MHz |
| The tool's deck against the zin bench, every corner | tool's deck | `signoff sim signoff/irlna.toml zin` on the same extraction | 0.05 MHz, 0.01 ohm |
| One Cf unit, tt | -14.16 MHz | -12.75 MHz, ngspice with one unit added to the extraction | 15 % |
| One Cf unit, fast_cold | -15.40 MHz | -13.60 MHz | 15 % |
| MIM drift, slow_hot | -34.7 MHz | -36.0 MHz, the count times the tt step times the MIM corner's change | 10 % |
| MIM drift, fast_cold | +39.5 MHz | +36.0 MHz, the same product | 10 % |

The tool's step is 11 to 13 % larger than the one that ngspice finds, so the step rule errs on the safe side. The MIM drift at fast_cold is 9.7 % above the product, close to its limit. tests/test_centring.py runs the loop on a fake drawn notch, which is the model with known terms. It checks that the fit recovers the terms, that the loop settles in two rounds and that the second round's prediction meets the fake's null. It also checks the worst corner with unequal errors in both orders and of opposite sign, the window at 4314.9 and 4315.1 MHz and at 4185.1 and 4184.9 MHz, a drawn If 4.9 and 5.1 % off the law, a loop that does not settle in its count, a round without a corner and a garbled drawn null. The command ends in an error with nothing written when a round's build fails. tests/test_drawn.py holds the deck's readers against missing, garbled and short output. The build runs `hootir check-centring`, which replays the rounds on the recorded drawn nulls and fails on a changed input, a round that now draws other sizes, a moved figure or sizes that are not the last round's.

## Spread of the null

Local mismatch moves the null of each part away from the centred one. `hootir mismatch` (`make mismatch`) predicts its sigma term by term and the zin bench measures it over 40 fixed-seed samples at tt, in the row notch_null_spread.

### How the tool predicts it

Each term is one kind of local variation of one device of the netlists that the zin bench simulates, the extracted notch and the schematic of notch_bias. The kit's mismatch model files give every coefficient, and the tool reads them there and checks that the kit still applies each in the form that it models.

| Device | Local variation in the kit | Sigma of one instance |
|---|---|---|
| sg13_lv_nmos, sg13_lv_pmos | threshold (delvto), mobility (factuo) | coefficient over the root of m W L |
| sg13_lv_nmos, sg13_lv_pmos | W and L of each instance | a fixed offset, whatever the instance's size |
| cap_cmim | capacitance (cap_carea_mm) | coefficient over the root of W L |
| rppd | sheet resistance, W and L (r3_cmc) | coefficient over the root of the area, W over the root of L, L over the root of W |

The kit draws every instance apart, so the count of instances matters. The extraction holds Mn as 120 single-finger devices, Mr as 2 and Mt as 16, with 26 Cf units and 2 Cn units. The generator's schematic holds each device as one instance of many fingers. A role of N like instances contributes its sensitivity times the sigma of one instance over the root of N.

The sensitivities come from the branch model of the centring by central differences. The steps are 1 % of a capacitance, current factor, If or resistor dimension and 1 mV of threshold. Cf, Cn and the four variations of Mn move the null directly. A change of L lowers the current factor and raises the capacitances of Mn by the same share, and the threshold's roll-off with L is left out. Every other device moves the null through If. The mirror Mr and Mt, the generator's cell (Ma, Mb, Mc, Md and rs) and the legs that conduct at the nominal setting are solved from the tables with the offset of one device at a time. The setting switches, the start-up devices, the spiral and the dummies are not modelled.

The model carries the wiring capacitance of the extracted notch between its nodes, and the correction fitted to the drawn null holds only what the wiring leaves (4.6 to 9.6 fF at the gate). Without the wiring the centring's correction puts about 100 fF at the gate, and the model's slopes against If and Cf are 5.3 % low and 11.3 % high against ngspice. With it they are 6.4 % and 1.0 % high. The wiring therefore mends the slope against Cf, and the one against If stays within its limit of 15 % either way. These figures come from the model of `hootir mismatch`, with and without the extraction's wiring, against the ngspice runs of tests/test_mismatch.py on a68cc24.

### Terms at tt

The largest terms, from `make mismatch` on the sources of a68cc24 (build/mismatch/extracted.txt):

| Term | Instances | Sigma of one | Path | Sigma of the null | Share |
|---|---|---|---|---|---|
| Mr threshold | 2 | 2.758 mV | If | 2.946 MHz | 71.9 % |
| Mt threshold | 16 | 2.758 mV | If | 1.088 MHz | 9.8 % |
| Md threshold | 1 | 0.449 mV | If | 0.792 MHz | 5.2 % |
| Ma threshold | 1 | 0.436 mV | If | 0.687 MHz | 3.9 % |
| Mn length | 120 | 0.400 % | direct | 0.606 MHz | 3.0 % |
| Mr length | 2 | 0.400 % | If | 0.396 MHz | 1.3 % |
| Mr mobility | 2 | 0.354 % | If | 0.350 MHz | 1.0 % |
| the other 34 terms | | | | 0.683 MHz | 3.9 % |
| All together | | | | 3.475 MHz | |

The reference device Mr of the core's mirror sets most of the spread. Its 8 um at L 0.5 um carry about 0.073 mA at tt, so its threshold moves If by about 1.9 % (sigma), and the null moves about 157 MHz for each unit of ln If. The MIM of the Cf bank adds little (0.157 MHz, 0.2 % of the variance), since Cf holds only about a sixth of the series capacitance at the null.

### Corners and the window

| Corner | Drawn null | Sigma | Parts inside 4185 to 4315 MHz | Margin to the nearer edge less three sigma |
|---|---|---|---|---|
| tt | 4259.1 MHz | 3.475 MHz | all but under 1e-9 | +45.5 MHz |
| slow_hot | 4237.5 MHz | 3.157 MHz | all but under 1e-9 | +43.0 MHz |
| fast_cold | 4244.6 MHz | 3.923 MHz | all but under 1e-9 | +47.8 MHz |

The kit applies the same local coefficients at every corner, and only the sensitivities change. Three sigma is 9.5 to 11.8 MHz, under the 21 MHz that 0.5 % of the image asks of the search's margin (R25), so the model's own error sets that margin and mismatch does not.

### Against Monte Carlo

`signoff run signoff/irlna.toml` on the sources of a68cc24 ran the 40 samples of the row notch_null_spread. They spread the null by 3.538 MHz (sigma) and If by 2.31 % (the if_ma of the samples' runs). The Monte Carlo sigma is 1.018 times the tool's. For 40 samples, the true sigma lies between 0.845 and 1.232 times the sample's with 90 % probability, so the ratio of the true sigma to the tool's lies between 0.86 and 1.25.

The same bench on the schematic of notch (`signoff sim signoff/irlna.toml zin --corner tt --schematic` on a68cc24), where Mn is one instance of 120 fingers, spreads the null by 7.84 MHz. The tool on the schematic's instances, with the drawn notch's null and the centring's correction, gives 7.200 MHz (build/mismatch/schematic.txt). The length offset of Mn is then drawn once for all fingers and takes 81 % of the variance. The layout's single-finger devices therefore cut the spread about in half, which is the effect that finding R10 of the design review describes.

### Checks

tests/test_mismatch.py runs these. The figures come from the runs named above and from the ngspice runs of its tests on a68cc24.

| Check | Tool | Second figure | Limit |
|---|---|---|---|
| Sigma at tt against the zin bench's 40 samples | 3.475 MHz | 3.538 MHz | 90 % interval of a 40-sample sigma |
| Sigma at tt on the schematic's instances | 7.200 MHz | 7.84 MHz, `--schematic` | the same |
| The Cf term at tt | 0.157 MHz | 0.156 MHz, f/2 times the share of Cf from two ngspice runs 1 % apart, times 0.01 over the unit's side, over the root of 26 | 10 % |
| Null against ln If at tt | -156.8 MHz | -147.4 MHz, ngspice with 1 % of the reference added and taken at inotch | 15 % |

The tests also check the kit's coefficients against the files, a file without a coefficient, a garbled one and a term applied in another form, a unit of zero or negative area (each an error with nothing written), the roles of a small netlist, the largest term with unequal terms in both orders, the window's fraction and margin on either side of three sigma, and the 40-sample interval against the chi-square table.

## Spiral capacitance from the field solve

The model, the branch model and the project's extraction took the spiral's capacitance to the substrate from an edge count at Magic's rates (203.4 fF for Lf) until it came from FastCap2 (128.1 fF, see [Spiral inductor model](inductor.md)). That moves the null by more than twice the passing window of about +-65 MHz, as R16 of the design review found. The table below holds the sizes of the hand estimate (Lf of 3 nH, Mn of 144 um, Cf of 4 units of 10 um), because the centring of the notch came later.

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

Made by `.venv/bin/hootir notch` on e37a746, with the tables of `make tables` from the same commit and the sizes of the hand estimate (Lf of 3 nH, Mn of 144 um, Cf of 4 units of 10 um, If of 0.40 mA). The null's window reached 5.5 GHz until the field solve lowered the spiral's capacitance, and then the null at the least current of the If_c scan lay above it, so the window now reaches 7.0 GHz.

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

The limits are 0.5 % on the null and 1 ohm on the real part. The tool reads 0.20 to 0.24 % low. The figures come from `pytest -s tests/test_notch.py` on e37a746, with the sizes of the hand estimate.

The test takes its branch from design/sizes.toml, so it now runs on the centred sizes (Lf of 2 nH, Mn of 240 um, Cf of 26 units of 4.28 um). `pytest -s tests/test_notch.py` on a68cc24 gives:

| Check | Tool | ngspice |
|---|---|---|
| R2, tt, If_c 0.4330 mA | null 4658.2 MHz, 0 ohm | 4671.4 MHz, -0.035 ohm |
| R2, slow_hot, If_c 0.7897 mA | 4513.7 MHz, 0 ohm | 4526.3 MHz, -0.043 ohm |
| R2, fast_cold, If_c 0.2038 mA | 4841.6 MHz, 0 ohm | 4857.2 MHz, -0.033 ohm |
| Drain at vdd, tt, 0.25 mA | 4828.8 MHz, 2.124 - 0.172j ohm | 4844.1 MHz, 2.099 - 0.170j ohm |
| Drain at node X, tt, 0.25 mA | 4827.4 MHz, 3.557 + 0.570j ohm | 4842.8 MHz, 3.490 + 0.566j ohm |
| R3, extracted notch_core, tt, If_c 0.4330 mA | 4658.2 MHz, 0 ohm | 4322.0 MHz, +1.193 ohm (known miss) |

The tool reads 0.28 to 0.32 % low on these sizes. The extracted notch_core puts its null 336 MHz below the model's, which is what the centring corrects.

`python doc/studies/notch_if_c.py` finds ngspice's own If_c on the same deck, by secant steps on the simulated real part at the null until it is below 2 mohm (one step at each corner, run on e37a746 with the hand estimate's sizes):

| Corner | If_c, tool | If_c, ngspice | Null at If_c, tool | Null at If_c, ngspice |
|---|---|---|---|---|
| tt | 0.3519 mA | 0.3504 mA | 4524.9 MHz | 4535.2 MHz |
| slow_hot | 0.6501 mA | 0.6471 mA | 4402.2 MHz | 4412.2 MHz |
| fast_cold | 0.1629 mA | 0.1621 mA | 4694.1 MHz | 4707.0 MHz |

The tool's If_c reads 0.4 to 0.5 % high at every corner. The same file holds Eqs. (2) to (6) against a hand calculation, the spiral resistance at -40 C and 85 C against hand values, the MIM values against the kit's capacitor library, and the error cases.

The first runs of R2 missed by 0.9 to 1.3 %, for two causes in the device form. With 4 um fingers, Mn carried 21 % more current than the tables' 2 um fingers at the same bias, so Mn is now drawn in 2 um fingers. The model also adds a fixed part to every instance's capacitances (Cgg of sg13_lv_nmos at L 0.5 um is 3.174 fF/um times W plus 0.79 fF), which a lookup scaled up from a 10 um table device counted 14 times. The tables are therefore swept at 40 um in 20 fingers (see [Device tables](tables.md)).

## Speed of the branch solve

Each lookup in the tables used to build a new PCHIP interpolant for every quantity of every neighbouring grid curve, about 80,000 of them in one `hootir notch` run. A corner's table now keeps each grid curve once it is read, with one interpolant over all of its quantities, so each is built once per corner and table entry. The printed table of `hootir notch` is the same to the last digit. The branch solve was already vectorised over frequency.

`python doc/studies/notch_timing.py` times the runs below one after another on one machine, on e994f55. It is a benchmark, not a test, and nothing gates on it.

| Run | Time (s) |
|---|---|
| `hootir notch` on 1f003a6, before the change | 22.1 |
| `hootir notch` (three corners, Q 7, 10 and 14) | 4.64 |
| `signoff sim signoff/irlna.toml zin` (three corners) | 1.47 |
| centring of one branch (Mn and Cf), three corners | 0.74 |
| judgement of one centred candidate, three corners | 0.21 |

The judgement of a candidate covers the rejection at three corners, the oscillation check in four cases, S21 and NF. The centring is shared by every candidate with the same law, series resistor of Lf, fraction, Lf and ratio, so the search solves it once for several candidates.

## Node X model

hootir.nodex builds the whole chain around node X as one linear network (hootir.network, in modified nodal form). Every transistor is a 4 by 4 conductance and capacitance matrix from the tables at its own bias point, with its gate resistance, its drain noise and the model's induced gate noise with its correlation (see the noise parameters in doc/stage1.md). Every spiral is an L with the loss of its Q at 5.25 GHz and 27 C, taken to the case's temperature.

| Part | From |
|---|---|
| source, DC block (10 pF), Lg 3.15 nH, Cex 163 fF, Ls 0.81 nH, M1 38 um at L 0.13 um and 3 mA, a 5 kohm bias resistor | stage 1 as `hootir stage1` sizes it at Q 10 from design/irlna.toml (see [Stage 1](stage1.md)) |
| M1c 38 um at L 0.13 um, gate at vdd | the same |
| Ld1 2.2 nH to vdd | the design file's value, drawn as a spiral of 2 turns |
| Cn, with the MIM series resistance and an optional rppd in series | solved, see below |
| Lf, Mn, Cf, Mt and Mr | the notch branch of hootir.notch, with the spiral's end capacitances from the field solves |
| Lc, Cc and the cascode M2, M3 (150 um at L 0.13 um, 3 mA) | Lc resonates with the input capacitance of stage 2 (Cgg of M2 from the tables, 185 fF at tt) in series with Cc at 5.25 GHz, and Cc is ten times that capacitance |

The stage currents are held at 3 mA at every corner, and the bias points of M1, M1c, M2 and M3 come from the tables at the corner's vdd. Ld1 and Cn are the two free values of node X, and the plan asks only that the chain peak within 200 MHz of 5.25 GHz at tt. Ld1 stays at 2.2 nH and Cn is solved for each candidate so that the greatest gain from 4.75 to 7 GHz lies at 5.25 GHz at tt. For the choice that gives Cn of 37.59 um a side, 2.13 pF at tt (design/notch_bias.toml), which makes node X a low impedance. The figures of the chain with the sized stage 1 and the drawn notch are in [Stage 1](stage1.md), section The chain at every corner. The interstage path and stage 2 are still the first cut, and their sizing will run the search again.

The figures of the chain are the drain current of M3 into AC ground per volt of source EMF (the band gain, used for the S21 cost), the predicted image rejection (that gain at 5.25 GHz over that at 4.25 GHz, so the selectivity of the input match, node X and the interstage counts), and the noise figure at 5.25 GHz with the source resistor at 290 K. The output network is left out, so its own selectivity is not counted.

## Oscillation current

If_osc is the least If at which the chain has a natural frequency in the right half plane. The natural frequencies are the finite generalised eigenvalues of the network's G and C matrices, so no frequency sweep or Nyquist count is needed. The tool scans 41 currents over the tables' range of Mn, spaced on a logarithm, and refines the first crossing by Brent's method to 0.01 %. A node X that is already unstable at the least current is an error.

| Case | Lf | The other spirals |
|---|---|---|
| Q 10 at every corner | Q 10 at the corner's temperature | Q 10 at the corner's temperature |
| Q 14 cold at fast_cold | Q 14 at -40 C | Q 14 at -40 C |
| metal ceiling at every corner | the drawn metal alone at -40 C | Q 10 at -40 C |

The ceiling resistance of Lf is the kit's sheet resistance (RPSQ of TopMetal2 and TopMetal1 in the ITF) over the drawn length of each segment, taken to -40 C by the TopMetal2 coefficient, with the current in a skin on every face at the ring frequency and no substrate loss. The ring frequency is settled first at each current. For the drawn 3 nH Lf (2094 um of path) this gives a Q of 36.2 at 27 C and 5.25 GHz and 40.9 at -40 C and 4.7 GHz. For the chosen 2 nH Lf (1712 um of path) it gives 33.0 at -40 C and 4.58 GHz, where the search's choice rings at the ceiling, and 36.1 at -40 C and 5.27 GHz, where the centred notch rings at fast_cold (hootir.nodex.ceiling_resistance and the sum of hootir.inductor on a68cc24).

The search judges the maximum setting with one solve at the maximum current over 0.8 in each case of the pass rule, and the full scan then runs on the pick and must agree.

## Generator laws

hootir.generator models each law as the generator's current at each corner over its current at tt. The resistors come from the kit's own r3_cmc parameters at its resistor corners (rppd and rhigh, body and end terms with their own temperature coefficients), the TopMetal2 strip from the ITF's sheet resistance and the metal's coefficient with no process corner, and the transistors from the tables.

| Law | Cell |
|---|---|
| fixed | a copy of a fixed reference, 1 at every corner |
| ptat | a beta multiplier in weak inversion: Ma 80 um at L 1 um, Mb 8 times as wide, rppd 2 by 45.16 um, PMOS mirror 12 um at L 2 um, 12.5 uA at tt |
| cgm_rppd | a constant-gm beta multiplier: Ma 2 um at L 1 um, Mb 4 times as wide, rppd 1 by 20.16 um, the same mirror, 25 uA at tt |
| cgm_rhigh | the same with rhigh 1 by 3.44 um |
| cgm_topmetal2 | the same cell with a TopMetal2 strip 10 um wide and 2 mm long, and Mb 0.1 % wider than Ma |

The law solves the drawn cell. Md is the diode over Mb, so the drain of Mb sits at vdd less Vsg of Md, and Mc copies the current of Md into Ma at Ma's own drain voltage. The first version took the mirror as symmetric, with the drain of Mb at that of Ma. The bench of the drawn cell then read 12.3 % below it at slow_hot and 12.2 % above it at fast_cold, because at 1.08 V the drain of Mb sat 0.23 V below that of Ma. With the drawn mirror in the law, the constant-gm and PTAT cells lose most of their temperature law to the supply: the ratio at slow_hot falls from 1.12 to 1.00 for cgm_rppd and from 1.05 to 0.99 for ptat. A cell that keeps its law at 1.08 V needs a mirror that holds both drains together, which this work does not draw. The TopMetal2 cell is set by the small difference of two nearly equal devices, and its law swings from 0.51 to 1.90.

## Bias search

`hootir bias-search` (`make bias-search JOBS=6`) judges every candidate of the grid in design/irlna.toml:

| Lever | Values |
|---|---|
| law | fixed, ptat, cgm_rppd, cgm_rhigh, cgm_topmetal2 |
| rppd in series with Lf | 0, 5, 10 ohm at tt |
| rppd in series with Cn | 0, 5, 15 ohm at tt |
| source inductor of M2 | 0, 100 pH |
| fraction of the loss cancelled at tt at the nominal setting | 1.2, 1.0, 0.8, 0.6 |
| Lf | 3.0, 2.5, 2.0, 1.5 nH (w 10 um, s 2.1 um, the fewest turns that reach it) |
| Cf over the gate capacitance of Mn | 1.0, 1.33, 2.0 |

That is 4320 candidates. For each one the tool:

1. Centres the branch. At the candidate's ratio it scales Mn and Cf together so that the nulls at the nominal setting lie evenly about 4.25 GHz, which is the least worst-corner null error (R13). The nominal If at tt cancels the candidate's fraction of the loss at the null (the net real part at the least current of the tables), and the other corners take the law's current into Mr through the mirror's tables.
2. Solves Cn for the chain's peak at 5.25 GHz at tt, without the damping resistor of Cn.
3. Judges it. The predicted image rejection must be at least 20 dB at every corner at the nominal setting. The maximum setting must be clear of oscillation at 1/0.8 of its current in every case (Q 10 at every corner, and Q 14 cold at fast_cold). The notch's own draw at the maximum setting (If, the reference into Mr and the generator's core) must stay within 1.7 mA at every corner, which is the specification's 8 mA less the two stages' 6 mA and 0.3 mA kept for the bias network.

The setting mirror feeds Mr with a unit current times (8 + nset), so the nominal setting 4 draws 12 units and the maximum 7 draws 15. The search takes the maximum If as 1.25 times the nominal If. The cost of a candidate is the S21 it loses and the NF it adds at tt against the first cut's branch with no levers and the whole loss cancelled. The tool picks the passing candidate of least cost, and of equal costs the first in the grid. When none passes it ends in an error, writes nothing and prints the best candidate with its shortfall.

The choice is committed in design/notch_bias.toml with a sha256 of the design file and the spiral solves. The search reads its first cut from the design file, so writing design/sizes.toml never makes the choice stale (R26). The build runs `hootir check-bias`, which judges the choice again, solves its oscillation cases again, and fails on a changed input, a choice that no longer passes, or a figure that moved by more than 0.1 % (0.5 MHz on the null, 0.05 dB on the rejection).

### Laws and levers tried

The tables come from doc/studies/bias_levers.py run with 4 workers on the sources of a68cc24 (221 s), with its call of bias_search.build cut to the four arguments that the function takes there, because the study as committed stops with a TypeError at that call.

| Law | slow_hot / tt | fast_cold / tt | Passing | Least cost of a pass (dB) | Best least rejection (dB) |
|---|---|---|---|---|---|
| fixed | 1.000 | 1.000 | 16 of 864 | 1.35 | 22.1 |
| ptat | 0.994 | 0.938 | 16 of 864 | 1.32 | 22.2 |
| cgm_rppd | 0.999 | 0.959 | 16 of 864 | 1.33 | 22.1 |
| cgm_rhigh | 1.032 | 0.978 | 16 of 864 | 1.36 | 22.4 |
| cgm_topmetal2 | 0.512 | 1.899 | 0 of 864 | none passes | 17.9 |

| Lever | Value | Passing | Could not be judged | Ringing within the margin | Best least rejection (dB) |
|---|---|---|---|---|---|
| r_lf_ohm | 0 | 64 | 60 | 72 | 22.4 |
| r_lf_ohm | 5 | 0 | 444 | 82 | 16.2 |
| r_lf_ohm | 10 | 0 | 978 | 12 | 10.3 |
| r_cn_ohm | 0 | 64 | 494 | 58 | 22.4 |
| r_cn_ohm | 5 | 0 | 494 | 64 | 15.8 |
| r_cn_ohm | 15 | 0 | 494 | 44 | 10.9 |
| ls2_ph | 0 | 32 | 741 | 127 | 22.2 |
| ls2_ph | 100 | 32 | 741 | 39 | 22.4 |
| fraction | 1.2 | 16 | 678 | 59 | 22.2 |
| fraction | 1 | 48 | 480 | 69 | 22.4 |
| fraction | 0.8 | 0 | 240 | 20 | 19.0 |
| fraction | 0.6 | 0 | 84 | 18 | 16.4 |
| lf_nh | 3 | 0 | 282 | 67 | 18.5 |
| lf_nh | 2.5 | 0 | 324 | 17 | 19.9 |
| lf_nh | 2 | 24 | 390 | 8 | 21.0 |
| lf_nh | 1.5 | 40 | 486 | 74 | 22.4 |
| ratio | 1 | 24 | 426 | 60 | 22.4 |
| ratio | 1.33 | 24 | 444 | 66 | 22.2 |
| ratio | 2 | 16 | 612 | 40 | 22.0 |

| Why a candidate could not be judged | Count |
|---|---|
| no current cancels the loss at tt | 1200 |
| no current at fast_cold takes the law's reference current | 246 |
| no width of Mn centres the nulls | 36 |

About the pick (ptat, Rlf 0 ohm, Rcn 0 ohm, Ls2 0 pH, fraction 1, Lf 2 nH, Cf/Cgg 2: rejection tt 70.2, slow_hot 20.1, fast_cold 21.4 dB; cost 1.32 dB), one lever at a time:

| Lever | Value | S21 change (dB) | NF change (dB) | Least rejection (dB) | Passes |
|---|---|---|---|---|---|
| r_lf_ohm | 5 | | | no current up to 3 mA cancels 100% of the loss at tt | no |
| r_lf_ohm | 10 | | | no current up to 3 mA cancels 100% of the loss at tt | no |
| r_cn_ohm | 5 | -6.59 | +2.04 | 13.6 | no |
| r_cn_ohm | 15 | -10.39 | +3.65 | 8.2 | no |
| ls2_ph | 100 | -1.09 | -0.21 | 20.3 | yes |
| fraction | 1.2 | +0.79 | -0.06 | 19.3 | no |
| fraction | 0.8 | -0.74 | +0.06 | 17.2 | no |
| fraction | 0.6 | -1.42 | +0.11 | 15.1 | no |
| lf_nh | 3 | +0.68 | -0.68 | 17.9 | no |
| lf_nh | 2.5 | +0.41 | -0.41 | 19.0 | no |
| lf_nh | 1.5 | -0.66 | +0.61 | 21.5 | yes |
| ratio | 1 | +0.03 | +0.06 | 20.4 | yes |
| ratio | 1.33 | +0.01 | +0.03 | 20.3 | yes |

- The law hardly matters once it models the drawn mirror. Every law but the TopMetal2 strip has 16 passing candidates, with costs within 0.04 dB of each other, and ptat leads.
- Only Lf of 2 nH and 1.5 nH pass (24 and 40 candidates). A smaller Lf has less loss to cancel, so the net real part that a law leaves at the hot and cold corners is smaller, and 1.5 nH reaches the best least rejection. Lf of 2 nH wins on cost, because at the pick 1.5 nH loses 0.66 dB of S21 and adds 0.61 dB of NF. Lf of 3 nH and 2.5 nH reach 18.5 and 19.9 dB at best.
- Damping costs far more than it gives in this node X. With Cn near 2.1 pF, 5 ohm in its series costs 6.6 dB of S21 and takes the rejection to 13.6 dB. A resistor in series with Lf adds loss that no current in the tables' range cancels at the fraction asked.
- Partial cancellation below 1.0 fails the rejection. Fractions of 1.0 and 1.2 both pass in the grid, but at the pick 1.2 gains 0.79 dB of S21 and leaves 19.3 dB of rejection, so the pick cancels the whole loss.
- The oscillation margin is wide in this node X. At the pick, If_osc is 2.07 mA at Q 14 cold at fast_cold against a maximum of 0.90 mA, and the loop rings at 4.53 GHz. The design review's first trial found the loop ringing near 0.2 mA with another node X. This node X is dominated by the large Cn, and the centring solves the margin again on the drawn notch in every round (section The centred notch).

### The choice

The committed choice (design/notch_bias.toml as committed in a68cc24) comes from `make bias-search` on the sized node X, which judged 4320 candidates, and 64 pass. The study above finds the same pick on a68cc24. The least cost is the PTAT cell with no damping, the whole loss cancelled at tt, Lf of 2 nH (2 turns, d 221.96 um) and Cf twice the gate capacitance of Mn. Centred, that branch has Mn of 240.6 um and Cf of 10.05 units of 10 um, and Cn of 37.59 um. Its cost is 1.32 dB: S21 falls by 0.69 dB and NF rises from 5.63 to 6.26 dB at tt. Of that, the smaller Lf costs 1.36 dB and the ratio of 2 gains 0.02 dB. The NF of the reference chain is already above the specification's 4 dB before any lever, and stage 1 is not its cause (see [Stage 1](stage1.md), section The chain at every corner).

| Corner | Law | If at nset 4 | If at nset 7 | Null | Predicted rejection | Notch supply at nset 7 |
|---|---|---|---|---|---|---|
| tt | 1 | 0.7215 mA | 0.9019 mA | 4250.5 MHz | 70.2 dB | 1.143 mA |
| slow_hot | 0.9937 | 0.6830 mA | 0.8538 mA | 4276.6 MHz | 20.1 dB | 1.093 mA |
| fast_cold | 0.9383 | 0.7168 mA | 0.8960 mA | 4223.4 MHz | 21.4 dB | 1.123 mA |

The null error is +0.5, +26.6 and -26.6 MHz. The rejection at slow_hot has 0.1 dB of margin, which the mismatch step must weigh.

| Case | If at nset 7 | If_osc | Oscillation setting | Ring | If_osc over the maximum |
|---|---|---|---|---|---|
| tt, Q 10 | 0.9019 mA | none up to the tables' range | | | |
| slow_hot, Q 10 | 0.8538 mA | none | | | |
| fast_cold, Q 10 | 0.8960 mA | none | | | |
| fast_cold, Q 14 at -40 C | 0.8960 mA | 2.0715 mA | 26.7 | 4532.4 MHz | +131.2 % |
| tt, metal ceiling at -40 C | 0.9019 mA | 1.8615 mA | 23.0 | 4585.3 MHz | +106.4 % |
| slow_hot, metal ceiling at -40 C | 0.8538 mA | 1.8225 mA | 24.0 | 4573.7 MHz | +113.5 % |
| fast_cold, metal ceiling at -40 C | 0.8960 mA | 2.0239 mA | 25.9 | 4580.2 MHz | +125.9 % |

The oscillation setting is If_osc in units of the setting mirror, the nset that would draw it (the maximum is 7). The rule asks for at least +25 % in the first four cases. At the metal's ceiling the loop stays clear by 106.4 % or more at every corner, so no listed miss arises. The centring draws these sizes and corrects them against the extraction (section Centring on the drawn notch).

## Checks of node X and the search

The figures come from `pytest -s` of tests/test_nodex_sim.py, tests/test_nodex.py, tests/test_bias_bench.py and tests/test_generator.py on a68cc24. tests/test_nodex_sim.py holds the first cut's branch in the chain with the sized stage 1, and tests/test_bias_bench.py runs the generator and the mirror of design/sizes.toml.

| Check | Tool | Second figure | Limit |
|---|---|---|---|
| If_osc at fast_cold, Q 14, first cut's branch, Cn 35.2 um | 1.0576 mA | 0.9720 mA, kicked transient in ngspice (-8.1 %) | 10 % |
| Ring frequency there | 4664.0 MHz | 4668.8 MHz | 2 % |
| Gain at 5.25 GHz, tt, 0.4 mA | -22.323 dB | -22.462 dB, ngspice .ac | 1 dB |
| Cost of 15 ohm in series with Cn | -9.992 dB | -9.782 dB | 0.3 dB |
| Ceiling Q of the drawn 3 nH Lf, -40 C, 4.7 GHz | 40.9 | hand calculation from length, sheet resistance and skin depth | 10 % |
| Bias bench If at nominal, tt | 0.5774 mA (law) | 0.5830 mA (bench, +0.98 %) | 5 % |
| Bias bench If at nominal, slow_hot | 0.5388 mA | 0.5404 mA (+0.29 %) | 5 % |
| Generator cells (three laws, three corners) | law | ngspice .op of the drawn cell, within 0.5 % | 5 % |

tests/test_nodex_sim.py writes the ngspice deck from the same list of elements as the model, with the kit's transistors in 2 um fingers, and finds the onset of growth by bisection on the reference current (8 steps). The model's If_osc lies 8.8 % above ngspice's because the oscillation condition is a small difference of large admittances. tests/test_network.py holds the network solver against closed forms (poles of an RLC, a negative conductance, 4kTR through a low pass, the series noise of an inductor's loss). tests/test_bias_search.py holds the pick of least cost and the best failing candidate with unequal values in both orders, the rejection limit at 20.0 and 19.99 dB, the oscillation rule at 0.98 and 1.02 of the limit, the empty range and a garbled design file (each an error with nothing written), and the committed choice with a moved figure and a changed input.

## Findings for the sizing

- The drawn notch puts its null 237 to 281 MHz below the model's, because Magic's single-finger Mn and the wiring add about 100 fF at the gate of Mn. The correction takes that out, and the centred notch sits at 4237.5 to 4259.1 MHz in the extraction at the nominal setting, inside the window at every corner.
- With the correction, Cf fell to 26 units of 4.28 um. The bank's routing is now a large share of the capacitance on the source of Mn, and the gate term grows by 4 to 7 fF when the bank halves, so a correction carries over well only for small changes of Cf.
- The least predicted rejection is 20.4 dB at slow_hot, 0.4 dB over the row. The spread of the null is predicted, but the rule does not count it yet, and the search's rule that keeps room for the model's own error (R25) is not built.
- The worst null error is 12.5 MHz at slow_hot, where the devices take back 30 MHz of the MIM's 35 MHz and the hot loss of Lf moves the null 11 MHz further down. At fast_cold the devices overshoot the MIM by 8 MHz. The inversion level of Mn is not searched, and it is the lever that would balance the two.
- At the metal's ceiling the loop rings 147.1 % above the maximum setting at slow_hot and 163.2 % at fast_cold, and not in the tables' range at tt. The binding case at Q 14 cold holds 204.7 %.
- The lead from LA to Cn (80 to 95 um of TopMetal1 to the middles of the units) carries 59 to 72 pH that no netlist holds. It does not sit in series with Lf, but it makes Cn look larger to node X, which the sizing must count.
- Mt of 1:4 with the 0.23 mA reference that it needed put the setting mirror out of saturation at slow_hot in a first run of `make centre`. The drawn mirror of 1:8 keeps the drawn If within 2.1 % of the model's at every corner.
- Findings of the hand estimate that still hold: the current itself moves the gate capacitance by hundreds of MHz over If_c, and the spiral's capacitance must come from the field solves (the edge count put the null about 153 MHz lower).
