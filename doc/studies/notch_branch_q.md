# Bare notch branch against spiral Q and lead inductance

We ran the bare branch at fast_cold to see how much the spiral's loss and its leads move the notch. The deck notch_branch_q.sp places the schematic netlist of notch_core (xschem/notch_core.spice) behind an ideal Lf of 5 nH with a series resistor. Node X is fed from vdd through an ideal choke and driven with an AC current, so v(x) is the impedance into the branch. The null is the least |Z| of a 1 MHz sweep from 3.5 to 5 GHz, and the net real part is read there. If is set through the mirror and read from the supply of Mn.

Run: ngspice 45 in batch, mos_ff and cap_bcs at -40 C and 1.32 V, with the kit's .spiceinit beside the deck and PDK=ihp-sg13g2.

## Spiral Q

The series resistance is w L / Q at 5.25 GHz, 16.49 ohm at Q = 10 and 11.78 ohm at Q = 14.

| Iref (uA) | If (mA) | Null at Q = 10 (GHz) | Net R at Q = 10 (ohm) | Null at Q = 14 (GHz) | Net R at Q = 14 (ohm) |
|---|---|---|---|---|---|
| 20 | 0.115 | 4.402 | 6.09 | 4.408 | 1.40 |
| 25 | 0.139 | 4.358 | 4.82 | 4.364 | 0.14 |
| 30 | 0.162 | 4.326 | 3.69 | 4.333 | -0.98 |
| 45 | 0.229 | 4.268 | 0.84 | 4.277 | -3.80 |
| 50 | 0.251 | 4.256 | 0.03 | 4.265 | -4.62 |
| 60 | 0.294 | 4.238 | -1.47 | 4.248 | -6.10 |

The current that cancels the loss falls from 0.251 mA at Q = 10 to about 0.14 mA at Q = 14, a drop of 44 %. The current at which the loop oscillates falls with the loss in the same way, so a 20 % margin set at Q = 10 is used up well before Q = 14. At If = 0.251 mA a Q = 14 spiral leaves -4.6 ohm in the branch. As a hand check, the negative resistance grows with gm, which goes with If to a power between 0.5 and 1, so cancelling 71 % of the loss needs between 51 % and 71 % of the current. The simulated 56 % lies inside. This bears out the second review's case on spiral Q. The margin must be solved at a stated upper Q, and the spiral's resistance must follow the metal's temperature, which lowers it further at -40 C.

## Lead inductance

At Iref = 50 uA and Q = 10, adding 0.2 nH to Lf (the estimate for 250 um of lead) moves the null from 4.256 to 4.176 GHz, 80 MHz down. At the old null frequency the branch then shows 5.33 ohm instead of 0.03 ohm. In a hand calculation the null moves by the factor sqrt(5/5.2), 83 MHz down, and the extra reactance at 4.256 GHz is 2 pi f 0.2 nH = 5.35 ohm. This bears out the second review's case on lead inductance: the leads must be counted in the spiral's L and R.
