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
| Rs | rppd 2 um by 45.16 um |
| Mc, Md | sg13_lv_pmos 12 um, L 2 um, 6 fingers |
| unit leg | sg13_lv_pmos 8 um, L 2 um, 4 fingers (a leg of n units is n times as wide) |
| switch | sg13_lv_nmos 4 um per unit, L 0.13 um |
| Ms1, Ms2, Ms3 | sg13_lv_pmos 0.3 um at L 5 um, sg13_lv_nmos 40 um at L 1 um, sg13_lv_nmos 1 um at L 1 um |

The sizes are in design/sizes.toml and the schematic is generated from them. The core carries 12.5 uA at tt by the law, and a unit leg carries 12.5 x 8 / 12 = 8.33 uA. The nominal setting 4 gives 12 units, the 0.1 mA that the drawn notch_core takes as its reference, and the maximum setting 7 gives 15 units. The choice of the bias search asks for 0.23 mA at tt with its own, wider Mn. The legs are scaled when the centring step draws that branch.

Ms2 is half as wide as Ma. At the weak inversion of Ma it sinks about 6 uA against the 2 uA or so of Ms1, which holds Ms3 off. With Ms2 1 um wide, as first drawn for a cell in strong inversion, Ms3 stayed on, and the bench read 1.23 mA of If at tt where the law gives 0.44 mA.

## Bench bias

xschem/tb_bias.sch feeds two copies of notch_core from two copies of notch_bias, one at nset = 4 and one at nset = 7, each notch_core from its own 0 V sense source on vdd. An .op prints:

| Figure | Meaning |
|---|---|
| if_nominal_ma | If of notch_core at the nominal setting |
| if_maximum_ma | If of notch_core at the maximum setting |

Both are stretch rows without bounds (bias_nominal_current and bias_maximum_current). The figures below come from the sign-off run of .ci/run on a clean clone of 4fc0a4e.

| Corner | if_nominal_ma | if_maximum_ma | If at nset 4 by the tool's law |
|---|---|---|---|
| tt | 0.4422 | 0.5415 | 0.4393 |
| slow_hot | 0.4117 | 0.5036 | 0.4123 |
| fast_cold | 0.4478 | 0.5465 | 0.4410 |

The maximum setting draws 1.22 times the nominal current at every corner, 2 % under the 15/12 of the unit counts. The legs' drain voltages, the switches and the mirror Mr and Mt all move that ratio, and which of them sets it was not measured.

tests/test_bias_bench.py runs the same bench in ngspice and holds If at the nominal setting against the tool's law at tt and slow_hot within 5 %. The tool takes the law's core current at the corner, times the output ratio, as the reference into Mr, and finds If from the tables of Mr and Mt. It reads 0.4393 mA at tt and 0.4123 mA at slow_hot, where the bench gives 0.4422 and 0.4117 mA. The same file checks that the cell's sizes are those of its law in hootir.generator and that the core current of the sizes is the law's at tt within 1 %.
