# Review table

This table follows the findings of the design review of the first plan (R1 to R10) and the cases of its second review. Each row names the test or run that covers the finding, or the step that will build that test. A finding with no test yet stands in signoff/pending.

## Findings of the design review

| Finding | Subject | Covered by | State |
|---|---|---|---|
| R1 | Gate capacitance from the operating point is a quarter of the real one | The device tables, with one table point against a one-device .ac deck within 5 % | not built, row hootir:tool:tables |
| R2 | Eqs. (2) and (4) with one Cgs misplace the notch | The branch admittance from the tables and its correction against an ngspice .ac run, tested on the bare branch at the three corners | not built, rows hootir:tool:equations and hootir:tool:correction |
| R3 | Tables, schematic and extraction may describe Mn in different forms | tests/test_form.py reads the extracted notch_core that the sign-off simulates and compares each transistor's form with the schematic | runs in CI, see the known misses below |
| R4 | inductor2's d is the inner opening | A 5 nH Lf through the sizes, the schematic line and the drawn d, with the model within 2 % | not built, row hootir:tool:inductor |
| R5 | The project's extraction could hold under half of Magic's capacitance | The summed capacitance of the project's extraction against Magic's wiring figure | not built, row hootir:tool:inductor |
| R6 | Coupling between spirals breaks the input match | The coupling code against the closed form for two coaxial loops, and the largest k printed by the layout build | not built, row hootir:tool:coupling |
| R7 | The supply current exceeds 8 mA at fast_cold | The tool's supply current against an ngspice .op of the whole bias network at fast_cold within 2 % | not built, rows hootir:tool:tables and hootir:tool:sizing |
| R8 | Noise figure referred to the corner temperature | A matched 3 dB resistive pad in the noise bench, 3.49 dB at 85 C and 3.01 dB at 16.85 C | not built, row hootir:bench:noise |
| R9 | mu cannot see the notch loop oscillate | The planted patch that sets If_max to twice If_osc, and the tool's tests with an empty range and an uncancellable loss | not built, rows hootir:bench:stability and hootir:fault:if_max_twice |
| R10 | The predicted notch spread leaves out the kit's largest mismatch terms | 40 seeds of the bare branch in both instance forms against the tool's sigma | not built, row hootir:tool:mismatch |

## Cases of the second review

The second review read the plan and the specification. Each case below held for the plan. None of the parts it names is built yet, so each rule stands in the description of that part in signoff/pending.

| Case | What fails | What the part must do | Shown by | Pending row |
|---|---|---|---|---|
| 1 | ring_ratio reads 1 for a loop in steady oscillation, which meets the limit | Kick small enough to stay small-signal, early window after the fast modes, and a failing ratio when the late envelope exceeds a stated absolute level | docs/studies/ring_ratio_limit_cycle.md (ratio 1.0003 and 1.00001) | hootir:bench:stability |
| 2 | A spiral better than Q = 10 lowers the current at which the loop oscillates, past the 20 % margin | Solve If_osc at a stated upper Q, set If_max from it, and give the spiral's resistance the metal's temperature coefficient | docs/studies/notch_branch_q.md (the cancelling current falls 44 % from Q = 10 to Q = 14 at fast_cold) | hootir:tool:notch_solve, hootir:tool:inductor, hootir:study:stability_q |
| 3 | The signed-off netlist holds no lead inductance, so the drawn notch is off frequency | Count each spiral's leads and ground returns in its L and R, in sizing and extraction alike | docs/studies/notch_branch_q.md (0.2 nH moves the null 80 MHz down) | hootir:tool:inductor |
| 4 | supply_current is read at the image-rejection setting of If, not at If_max | State If for every bench, and take idd_ma from a separate .op at If_max | reasoning only: the sp bench does not exist yet | hootir:bench:sp |

## Known misses

| Test | What it shows | Why it stays in |
|---|---|---|
| tests/test_form.py, test_extraction_keeps_schematic_form | Magic's extraction of notch_core holds Mn as 8 single-finger instances with drawn diffusion areas, Mr as 2 and Mt as 8, where the schematic and the plan's form hold one instance with ng fingers | The simulated netlist does not carry the chosen form, so the R3 finding is open for notch_core. It is marked as an expected failure (strict) and listed in signoff/pending as hootir:form:notch_core. |
