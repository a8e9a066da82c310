# notch_bias

notch_bias is the on-chip generator of the notch's reference current. It feeds inotch of notch (the diode Mr of notch_core), and the binary setting nset[2:0] scales its output, so that one setting serves every corner. Its law is the one that the bias search picked (design/notch_bias.toml, see [notch](notch.md), section Bias search). The cell is drawn as a schematic only, and its layout is an open row of signoff/pending.

## Circuit

The core is a beta multiplier. Ma is diode-connected, Mb is k times as wide with its source on the resistor Rs, and the PMOS mirror Mc and Md makes both carry the same current. Ma and Mb run in weak inversion, so the core current is near kT/q ln k over Rs. Ms1, Ms2 and Ms3 start the cell. While Ma carries no current, Ms1 pulls the gate of Ms3 up, and Ms3 draws current from the gate of Mc and Md into that of Ma. Once Ma conducts, Ms2 holds that gate near vss.

The output legs copy Md. A fixed leg of 8 units always feeds inotch, and legs of 1, 2 and 4 units each pass through an NMOS switch whose gate is one pin of nset.

| Port | Use |
|---|---|
| nset2, nset1, nset0 | setting, each tied to vdd (leg on) or vss |
| inotch | output current into the diode Mr of notch_core |
| vdd | supply |
| vss | ground |

| Device | Size |
|---|---|
| Ma | sg13_lv_nmos 80 um, L 1 um, 40 fingers |
| Mb | sg13_lv_nmos 640 um, L 1 um, 320 fingers |
| Rs | rppd 2 um by 53.8 um |
| Mc, Md | sg13_lv_pmos 12 um, L 2 um, 6 fingers |
| unit leg | sg13_lv_pmos 6 um, L 2 um, 3 fingers (a leg of n units is n times as wide) |
| switch | sg13_lv_nmos 4 um per unit, L 0.13 um |
| Ms1, Ms2, Ms3 | sg13_lv_pmos 0.3 um at L 5 um, sg13_lv_nmos 40 um at L 1 um, sg13_lv_nmos 1 um at L 1 um |

The sizes are in design/sizes.toml, which `hootir centre` writes, and the schematic is generated from them. The cell is the first cut's (design/irlna.toml), with the unit leg and the length of Rs set by the centring. Rs of 53.8 um gives a core of 10.50 uA at tt by the law (10.4965 uA in design/sizes.toml as committed in a68cc24), and a unit leg carries 10.50 x 6 / 12 = 5.25 uA. The nominal setting 4 gives 12 units, 0.063 mA into Mr, and the maximum setting 7 gives 15 units. The first cut's Rs of 45.16 um gives 12.5 uA (`pytest -s tests/test_generator.py` on a68cc24). Because Mt of notch_core is 8 times Mr, the centring needs only about 0.063 mA of reference, and it takes the unit leg of 3 fingers, the count that keeps the core nearest the law's own 12.5 uA. With Mt at 1:4 the reference would be near 0.17 mA at tt (design/notch_bias.toml), and in a first run of `make centre` the legs left saturation at slow_hot (see [notch](notch.md), section Centring on the drawn notch).

Ms2 is half as wide as Ma. At the weak inversion of Ma it sinks about 6 uA against the 2 uA or so of Ms1, which holds Ms3 off. With Ms2 1 um wide, as first drawn for a cell in strong inversion, Ms3 stayed on, and the bench read 1.23 mA of If at tt where the law gave 0.44 mA. These figures come from 37c9e0e, with the first cut's core of 12.5 uA, and were not rerun with the drawn core of 10.5 uA.

## Bench bias

xschem/tb_bias.sch feeds two copies of notch_core from two copies of notch_bias, one at nset = 4 and one at nset = 7, each notch_core from its own 0 V sense source on vdd. An .op prints:

| Figure | Meaning |
|---|---|
| if_nominal_ma | If of notch_core at the nominal setting |
| if_maximum_ma | If of notch_core at the maximum setting |

Both are stretch rows without bounds (bias_nominal_current and bias_maximum_current). The figures below come from `signoff run signoff/irlna.toml` on the sources of a68cc24 (signoff 1.6c, build/signoff/irlna/spec/values.csv), with the extracted notch_core and the schematic of notch_bias. The last column is the prediction that `pytest -s tests/test_bias_bench.py` prints on a68cc24.

| Corner | if_nominal_ma | if_maximum_ma | Maximum over nominal | If at nset 4 by the tool's law |
|---|---|---|---|---|
| tt | 0.5830 | 0.7114 | 1.220 | 0.57737 |
| slow_hot | 0.5404 | 0.6615 | 1.224 | 0.53885 |
| fast_cold | 0.5942 | 0.7226 | 1.216 | |

The maximum setting draws 1.216 to 1.224 times the nominal current, 2.1 to 2.7 % under the 15/12 of the unit counts. The legs' drain voltages, the switches and the mirror Mr and Mt all move that ratio, and which of them sets it was not measured.

tests/test_bias_bench.py runs the same bench in ngspice and holds If at the nominal setting against the tool's law at tt and slow_hot within 5 %. The tool takes the law's core current at the corner, times the output ratio, as the reference into Mr, and finds If from the tables of Mr and Mt. It reads 0.57737 mA at tt and 0.53885 mA at slow_hot, where the bench gives 0.58301 and 0.54041 mA (+0.98 % and +0.29 %, `pytest -s tests/test_bias_bench.py` on a68cc24). The same file checks that the cell's sizes are those of its law in hootir.generator, with the drawn length of Rs, and that the core current of the sizes is the law's at tt within 1 %.
