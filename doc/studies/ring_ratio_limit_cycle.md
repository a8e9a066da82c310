# Ring-down ratio of a limit cycle

The stability bench will judge the notch loop by the ratio of the late to the early envelope after a kick at node X, held at or below 1 by the specification. We checked whether that ratio can tell a decaying ring from a steady oscillation.

The deck ring_ratio_limit_cycle.sp models the loop as a tank of 8.8 nH (Lf and Lc together) tuned to 4.25 GHz, with a conductance that is negative for small swings and vanishes at 0.3 V. A small kick grows with a time constant of 2.2 ns, as a loop with 8 ohm of net negative resistance would, and settles into a 0.3 V limit cycle. The envelopes are taken as the peak-to-peak swing from 14 to 16 ns and from 39 to 41 ns.

| Kick | Early swing (V) | Late swing (V) | Ratio |
|---|---|---|---|
| 10 mV | 0.6007 | 0.6009 | 1.0003 |
| 600 mV | 0.6009 | 0.6009 | 1.00001 |

The swing of 0.6 V peak to peak matches the 0.3 V amplitude at which the describing function of the conductance, -g1 + 3/4 g3 A^2, falls to zero. Both runs (ngspice 45, batch, this deck) give a ratio within 0.03 % of 1, so a loop in steady oscillation lands on the limit and passes or fails on numerical noise. The ratio alone can't judge the loop. The stability bench must therefore use a kick small enough to stay small-signal in both windows, start its early window after the fast modes have died, and print a failing ratio whenever the late envelope exceeds a stated small absolute level. That rule stands with the bench in signoff/pending until the bench is built.
