# Stage 1

Stage 1 is an inductively degenerated cascode. The source drives M1 through the DC block Cblock and the gate spiral Lg, Cex (cap_cmim) sits from the gate of M1 to its source, and Ls returns the source to vss. The cascode M1c has its gate at vdd, and its drain is node X, which Ld1 feeds from vdd. The gate of M1 takes its bias from the port vb1 through an rppd resistor. Cn, which tunes node X, is drawn in the cell notch, so the LNA holds it once.

| Port | Kind | Use |
|---|---|---|
| rfin | input | 50 ohm source, through Cblock |
| vb1 | input | gate bias of M1 from the bias mirror |
| x | output | node X, the drain of M1c |
| vdd | supply | 1.2 V, the gate of M1c and the top of Ld1 |
| vss | ground | |

## Sizing

The designer states the drain current of M1 (3 mA), the source resistance (50 ohm), the length of M1 and M1c (0.13 um), the DC block (10 pF), the gate resistor (5 kohm) and Ld1 (2.2 nH) in design/irlna.toml. `hootir.stage1` sizes the rest from the tables at tt, in four steps.

1. The current density of least NFmin. M1 alone, with its drain at the source voltage of the cascode and at AC ground, is swept over 41 densities from 5 to 400 uA/um, spaced on a logarithm, up to the tables' reach. A golden-section search refines the least point between its two neighbours. The width of M1 is the drain current over that density, rounded to whole fingers of 2 um, and M1c takes the same width.
2. Cex. Cex is added from gate to source until the real part of the optimum source impedance at the gate of M1 is 50 ohm. Cex can only lower it, so a current at which the gate capacitance alone puts it below 50 ohm is refused.
3. Ls and Lg. Both are set so that the input impedance at rfin is 50 ohm at 5.25 GHz. The impedance is that of the whole stage as a network of table devices, with Cgd of M1, the cascode at its drain, the spirals' loss and end capacitance, the gate resistor and Cblock (R14). Ls is the first value, up from the least spiral, at which the real part reaches 50 ohm, and Lg the first that cancels the reactance. The first crossing is taken because a large Lg brings its own parallel resonance into the band.
4. Steps 2 and 3 repeat until Cex, Ls and Lg change by less than 0.01 % (at most 12 rounds).

While it sizes, the tool ends node X in Ld1 and an ideal capacitance that tunes Ld1 with the drain of M1c to 5.25 GHz. The notch and the interstage path load node X too, but behind the cascode they move the input impedance little, and the chain's figures below include them. The bias search then sets Cn so that the chain's gain peaks at 5.25 GHz with the sized stage 1 (see doc/notch.md).

Every spiral is a TopMetal2 spiral of 10 um width and 2.1 um spacing with the fewest turns that reach its L within an opening of 300 um. L comes from the partial-inductance sum of the PCell's own segments, the loss from Q at 5.25 GHz and 27 C, and the substrate capacitance from the committed field solves of its family, half at each end. The leads drawn outside the PCell wait for the layout of stage1. Cex and Cblock are square cap_cmim units of at most 30 um a side, the kit's largest, and the gate resistor is an rppd of 1 um width.

## Noise

The tool computes the noise of the stage from the same network. Each transistor carries the thermal noise of its gate resistance, the white drain noise of the tables (sid) and the induced gate noise of the kit's PSP103 model with its correlation to the drain noise. The model prints the gate noise as sig, the density at 1 kHz, and cigid, the correlation coefficient. The tool takes the gate noise as sig (f / 1 kHz)^2, half of it returned through the source and half through the drain, as the model's noise network does. It neglects the roll-off of that network, which is near 0.005 at 5 GHz, and it leaves out the shot noise of the gate leakage. Without the gate noise the optimum source conductance of one device comes out 11 % low against ngspice.

The noise parameters are found by evaluating the noise factor at seven source admittances and fitting NF = NFmin + (Rn / Gs) |Ys - Yopt|^2 to them. For the tool's own network the fit is exact.

## Sizes

`make stage1` writes the sizing report to build/stage1/report.txt. The figures below come from its run on the sources of a68cc24, with 3 mA in M1.

| | Q 10 | Q 7 | Q 14 |
|---|---|---|---|
| density of least NFmin | 77.2 uA/um | 77.2 uA/um | 77.2 uA/um |
| NFmin of M1 alone | 0.201 dB | 0.201 dB | 0.201 dB |
| M1 and M1c | 38 um, 19 fingers | 38 um, 19 fingers | 38 um, 19 fingers |
| Cex | 163.1 fF | 168.3 fF | 155.8 fF |
| Ls | 0.808 nH, 1 turn, d 294.89 um | 0.713 nH, 1 turn | 0.882 nH, 2 turns |
| Lg | 3.152 nH, 3 turns, d 174.93 um | 3.154 nH | 3.168 nH |
| Zopt at the gate of M1 | 50.01 + j109.84 ohm | 50.07 + j111.04 ohm | 50.03 + j111.25 ohm |
| input impedance at rfin | 49.95 + j0.04 ohm | 49.94 - j0.02 ohm | 49.94 - j0.01 ohm |
| NFmin at rfin | 2.338 dB | 2.814 dB | 1.968 dB |
| Rn | 17.33 ohm | 23.65 ohm | 13.13 ohm |
| Zopt at rfin | 63.13 - j1.21 ohm | 69.85 + j1.51 ohm | 57.62 - j2.30 ohm |
| NF from 50 ohm, into the tuned node X | 2.376 dB | 2.900 dB | 1.982 dB |

design/sizes.toml holds the drawn sizes at Q 10. Cex is one unit of 10.38 um, Cblock is eight units of 28.81 um, Ld1 (2.2 nH) is two turns with d of 240.4 um, and the gate resistor is 19.19 um of rppd.

With node X held at AC ground, the drawn stage has these noise parameters at rfin over the corners.

| Corner | NFmin | Rn | Yopt |
|---|---|---|---|
| tt | 2.10 dB | 16.2 ohm | 15.5 + j0.4 mS |
| slow_hot | 3.51 dB | 26.0 ohm | 17.9 + j3.7 mS |
| fast_cold | 1.32 dB | 9.8 ohm | 15.3 - j0.8 mS |

The device alone reaches 0.2 dB at its best density, but the stage at rfin sits near 2.3 dB. The spirals' loss at Q 10 sets most of that gap, chiefly Lg's 10.4 ohm in series with the source, and it falls to 1.97 dB at Q 14. The width at 3 mA is small, so Cex is three times the gate capacitance of M1 (52.6 fF). Re(Zopt) at rfin lands 13 ohm above the source, because Lg's loss lies between rfin and the gate, where Cex set it. NF from 50 ohm stays within 0.04 dB of NFmin. With 2 mA in M1 the tool gives 2.83 dB at rfin, and the budget holds at most about 4 mA beside the rest, so 3 mA is a compromise between noise and the supply. A current at which M1's own gate capacitance puts Re(Zopt) below 50 ohm lies near 20 mA.

## The chain at every corner

The report also evaluates the whole chain (stage 1, node X with the drawn notch, the first cut of the interstage path and stage 2) at the three corners, twice. Once the notch is the drawn one of design/sizes.toml as its schematic holds it, and once it carries the extraction's wiring and the correction fitted to its drawn null, as `signoff run` simulates it. Both take the If that design/centring.toml records through notch_bias at the nominal setting.

The stage-1 testbench (xschem/tb_stage1.sch) holds the same circuit: stage1, notch fed by notch_bias at nset = 4, and the interstage path of the first cut (Lc of 5.471 nH with its loss at Q 10, Cc of 1.848 pF and the cascode M2 and M3 at 3 mA). It biases M1 and M2 by a count-limited servo on vb1 and vb2 to the design file's drain currents, and it refers the noise to a 50 ohm source at 290 K. The sign-off prints its figures as the stretch rows stage1_input_match, stage1_input_resistance, stage1_input_reactance and stage1_noise_figure. `signoff run` uses the extracted notch, and `signoff sim signoff/irlna.toml stage1 --schematic` the schematic one. The bench figures below come from both on the sources of a68cc24, the first in the CI run of a clean clone, and the tool's from `make stage1` on 2a51182.

| Corner | Notch | Zin, tool | Zin, bench | S11, tool | S11, bench | NF into node X, tool | NF into node X, bench |
|---|---|---|---|---|---|---|---|
| tt | extracted | 49.72 - j3.91 ohm | 49.41 - j3.14 ohm | -28.12 dB | -29.85 dB | 6.32 dB | 6.34 dB |
| slow_hot | extracted | 42.89 + j6.79 ohm | 43.03 + j7.32 ohm | -19.53 dB | -19.31 dB | 9.27 dB | 9.28 dB |
| fast_cold | extracted | 50.95 - j11.66 ohm | 50.72 - j10.87 ohm | -18.78 dB | -19.37 dB | 4.42 dB | 4.39 dB |
| tt | schematic | 49.51 - j4.07 ohm | 49.20 - j3.30 ohm | -27.72 dB | -29.31 dB | 8.44 dB | 8.63 dB |
| slow_hot | schematic | 42.74 + j6.75 ohm | 42.89 + j7.27 ohm | -19.44 dB | -19.24 dB | 11.65 dB | 11.81 dB |
| fast_cold | schematic | 50.91 - j12.09 ohm | 50.68 - j11.32 ohm | -18.47 dB | -19.02 dB | 6.25 dB | 6.37 dB |

The noise figure into node X is high, and stage 1 is not the cause. With the schematic notch at tt, the noise of Mn is 2.1 times that of the source and the loss of Lf 1.7 times, while M1 adds 0.29 and Lg 0.22. The schematic puts the notch's null about 400 MHz above the extraction's (a known miss of the device form, doc/notch.md), so at the drawn currents it is still lossy and noisy at 5.25 GHz, and the extracted notch is 2.1 dB quieter. At slow_hot the drawn If cancels less of the loss, and the notch adds more again. Stage 1 and the notch alone already put more than 4 dB into node X at tt and slow_hot, and stage 2 cannot lower that, so the noise_figure row is missed as built and stays pending.

The chain's gain still has a second peak near 1.9 GHz, which the first cut of node X showed too. With the extracted notch it lies 2.3 dB below the peak at the band at tt (5.24 GHz) and 2.6 dB below at fast_cold (5.35 GHz). Stage 2's sizing sets the interstage path and will revisit it.

The real part of the input impedance stays positive from 0.5 to 15 GHz with the notch at its maximum setting (0.73, 0.68 and 0.74 mA), with either notch. Its least value is 38.4 ohm at tt, 32.0 ohm at slow_hot and 40.9 ohm at fast_cold, each near 2.9 GHz.

## Node X and the notch loop

The chain now carries the sized stage 1, so the bias search and the centring were run again (`make bias-search`, `make centre`). The search picks Lf of 2 nH (64 of 4320 candidates pass), and the drawn notch has Mn of 240 um, Cf of 26 units of 4.28 um and Cn of two units of 26.56 um. Its drawn nulls lie at 4259.1, 4237.5 and 4244.6 MHz at tt, slow_hot and fast_cold. The drawn Lf changed, so its field solve was run again (`make spiral-cap JOBS=3`, 14.8 min).

The centring solves If_osc again in every round on the sized node X with the first cut of stage 2 in place (without stage 2, node X rings at fast_cold). The maximum setting is 0.73, 0.68 and 0.74 mA, and the loop does not ring in the tables' range at Q 10 at any corner. At Q 14 at -40 C it rings at 2.26 mA at fast_cold (setting 37.7), and at the metal's ceiling at 1.67 mA at slow_hot (setting 29.1) and 1.95 mA at fast_cold (setting 31.5). The range is therefore wide open.

## Checks

| Check | Tool | ngspice | Limit |
|---|---|---|---|
| Zin at 5.25 GHz, tt, node X held | 49.70 - j4.23 ohm | 49.34 - j3.41 ohm | 1 ohm in each part (2 % of 50 ohm) |
| Drain current of M1 at the deck's gate voltage | 3 mA | 2.973 mA | 1 % |
| NFmin at rfin, tt, node X held | 2.095 dB | 2.114 dB | 0.2 dB |
| Rn | 16.18 ohm | 16.21 ohm | 10 % |
| Yopt | 15.49 + j0.45 mS | 15.62 + j0.59 mS | 10 % of the magnitude, each part |
| Least Re(Zin) from 0.5 to 15 GHz, tt, schematic notch at the maximum setting | 38.46 ohm at 2.895 GHz | 38.01 ohm at 2.898 GHz | 5 % in value and in frequency |

The figures come from `pytest -s tests/test_stage1_sim.py` on the sources of a68cc24, and the last row's on those of 2a51182. The last row's deck is the chain itself, each element as an ngspice instance with the kit's devices, swept at 2000 points a decade. The imaginary part of Zin is the closest to its limit (0.82 ohm of 1 ohm), and part of it is the 0.9 % of drain current that ngspice finds below the tool's. tests/test_stage1_sim.py runs these decks on the stage1 netlist (build/xschem/stage1.spice) at tt. The gate voltage is the tool's Vgs plus the drop of the drain current across Ls, because the spiral model carries its loss as a DC resistance too. The noise decks fit ngspice's .noise at seven source admittances, with the source resistor noiseless and its 290 K noise added to ngspice's input-referred noise in the test, because ngspice takes a resistor's temp= parameter in kelvin plus 27 when it computes its noise.

tests/test_stage1.py checks the pick of the least density with unequal values in both orders, the real-part check with a dip just below and just above zero between two grid points, the noise fit against known parameters and against too few or garbled samples, a current just over and just under the supply budget, a garbled design file, a current whose gate alone puts Re(Zopt) below 50 ohm, and the command with a missing table, a garbled design file and a current over the budget, each ending in an error with nothing written.

## Limits of the model

- Ld1 is the design file's value. The tool draws it and the search sets Cn around it, but nothing picks Ld1.
- The supply check of the design file counts the notch of the first cut at its maximum setting, and the search then holds the drawn notch to what is left.
- The sizing tunes node X with an ideal capacitance, not the notch and the interstage path. Behind the cascode this moves Zin at rfin little, and the chain's figures include them.
- The stage spirals have no outside leads yet, because stage1 has no layout.
