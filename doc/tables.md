# Device tables

Every sizing step of hootir looks devices up in the gm/ID tables of sg13_lv_nmos and sg13_lv_pmos. The tables describe one device form, the one that the schematic and the layout draw: one instance with rfmode 0 and ng fingers. The table device is 40 um wide in 20 fingers of 2 um. A lookup scales currents, conductances, noise and capacitances with width and divides the gate resistance by it, so a wider device is read as more fingers of 2 um in parallel.

`make tables` writes one table a corner into build/tables (CORNER.npz). The tables are never committed. The sweep is set by design/tables.toml.

## Sweep

| Axis | Points |
|---|---|
| L | 0.13, 0.16, 0.2, 0.25, 0.35, 0.5, 0.7, 1.0, 1.4 and 2.0 um |
| Vsb | 0 to 1.0 V in steps of 0.2 V |
| Vds | 0 to 0.2 V in steps of 0.05 V, then to 1.2 V in steps of 0.1 V, and 1.32 V |
| Vgs | 0 to 1.3 V in steps of 0.025 V, and 1.32 V |

For sg13_lv_pmos the voltages are magnitudes (Vsg, Vsd and Vbs).

| Corner | Models | Temperature |
|---|---|---|
| tt | mos_tt | 27 C |
| slow_hot | mos_ss | 85 C |
| fast_cold | mos_ff | -40 C |
| sf | mos_sf | 27 C |
| fs | mos_fs | 27 C |

The first three are the corners of the specification, and a test holds the sweep file to them.

## Method

hootir renders one ngspice control script a corner (hootir/templates/tables.sp.j2). It loads that corner's models once and holds both models at every length and Vsb as separate sets, so one analysis covers a whole Vds and Vgs point. The script steps Vds and Vgs with `alter` and runs one `.ac` at 10 MHz at each point. Make runs the corners side by side, one thread and one folder each.

Each set is drawn three times, with the AC source on the gate, the drain or the bulk, and each terminal has its own zero-volt source to read its current. This gives three columns of the terminal admittance matrix Y. The source column follows because equal steps on all four terminals draw no current, and the source row because the four currents sum to zero. The table holds every entry of the capacitance matrix, with Cij = -Im(Yij)/w between terminals and Cii = Im(Yii)/w. Cgs, Cgd, Cgb, Csg, Csb and Cdb are therefore kept apart, and they include the overlap, fringe and junction terms that the operating-point cgg leaves out. The total gate capacitance cgg gives fT.

gm, gds and gmb are the real parts of Ydg, Ydd and Ydb, because the AC run linearises the device at the same operating point. The drain current, the white drain noise (sid, in A^2/Hz), the induced gate noise (sig) and its correlation with the drain noise (cigid) are the model's own operating-point values. PSP103 gives sig as the gate noise density at 1 kHz, although its label says 1 Hz, and the density grows with the square of the frequency up to well above the band, so the tables store sig as the model prints it and `hootir.tables.gate_noise` scales it to a frequency. The gate resistance rg of the rfmode 0 model depends only on geometry and temperature, so it is read once a set from an operating point before the sweep.

Reading a model parameter in ngspice costs about as much as one evaluation of the model. In a trial on 54 points of the tt sweep, saving eleven parameters of every set took 12.0 s where saving the currents alone took 5.1 s. The script therefore reads only the drain current and its noise terms (sid, sig and cigid) at each point, and one set of each model and Vsb also reads Vgs, Vds and Vsb. The packing step checks those against the sweep at every point, so a point whose analysis failed and left no plot of its own cannot pass. It also refuses a log that reports an error or a failed step, and a raw file with a missing or cut-off plot.

## Lookup

`hootir.tables.Tables(folder).point(corner, model, l_um, vds, vsb, ...)` returns one operating point, indexed by exactly one of Vgs, gm/ID or current density (id_w in A/um), optionally scaled to a width w_um. A point outside the swept range of any axis is an error, not an extrapolation.

- Between grid curves, the length is interpolated on its logarithm, and Vsb and Vds linearly. Quantities that span decades (id, gm, gmb, sid and sig) are interpolated on their logarithm, the rest on their value.
- Along Vgs a monotone cubic (PCHIP) is used, on the logarithm for the same quantities.
- An index by gm/ID uses only the falling branch above the weak-inversion peak. A target above the peak, or past the point where gm/ID stops falling, is an error.
- An index by gm/ID or current density is solved on each neighbouring grid curve, and the results are interpolated. The point then keeps the asked gm/ID or current density exactly.

`curve(...).peak_ft()` gives the Vgs and fT of the greatest fT on the Vgs grid.

## Figures

These come from `python doc/studies/tables_figures.py` on the tables of `make tables` (2026-12-23, this commit's design/tables.toml). Each direct figure is a one-device ngspice run of tests/cases/one_device.sp.

| Check | Table | Direct run |
|---|---|---|
| Cgg of sg13_lv_nmos, W 40 um, L 0.13 um, ng 20, Vgs 0.55 V, Vds 0.6 V, tt (R1) | 47.208 fF | 47.208 fF from .ac, 12.996 fF as operating-point cgg |
| fT at the same point | 19.64 GHz | |
| rg at the same point | 2.505 ohm | 2.505 ohm from Re(Ygg) at 5 GHz |
| sid at the same point | 7.995e-23 A^2/Hz | 8.201e-23 A^2/Hz from .noise at 1 GHz |
| Id(1.2 V) / Id(0.5 V) at Vgs 0.6 V, L 0.13 um (R7) | 1.3732 | 1.3732 |

On grid lengths, Vds and Vsb, a point indexed by gm/ID = 12 matches a direct .op to better than 0.01 % in gm/ID, drain current and Cgg, for both models. Off the grid (L 0.6 um, Vds 0.62 V, Vsb 0.3 V) the direct gm/ID is 11.986 and 12.008, the drain current is off by -0.62 % and +0.02 %, and Cgg by +1.29 % and +1.32 % (sg13_lv_nmos and sg13_lv_pmos).

sg13_lv_nmos at L 0.13 um, Vds 0.6 V and 15 uA/um:

| Corner | gm/ID (1/V) | Cgg/W (fF/um) | fT (GHz) |
|---|---|---|---|
| tt | 11.23 | 1.199 | 22.3 |
| slow_hot | 10.60 | 1.146 | 22.1 |
| fast_cold | 12.02 | 1.280 | 22.4 |
| sf | 11.35 | 1.188 | 22.8 |
| fs | 11.26 | 1.214 | 22.1 |

The peak fT at tt and Vds 0.6 V is 83.3, 10.9 and 3.2 GHz for sg13_lv_nmos at L 0.13, 0.5 and 1 um, and 38.3, 2.8 and 0.8 GHz for sg13_lv_pmos.

Each table is 16.2 MB. One corner took 135 s in one ngspice process (fs, 2026-12-23, while the tests ran on the other core).

## Plots

`make plots` runs `hootir plot`, which draws gm/ID and fT against current density for both models at tt, slow_hot and fast_cold, at L 0.13, 0.5 and 1 um, Vds 0.6 V and Vsb 0. It writes build/plots/sg13_lv_nmos.png and sg13_lv_pmos.png for the datasheet.

## Limits

- Finger width. The tables hold fingers of 2 um. Other finger widths differ in more than junction terms. At the bias of Mn at tt (Vgs 0.44 V, Vsb 0.76 V, L 0.5 um), 144 um in 4 um fingers carries 21 % more current than in 2 um fingers, so Mn is drawn in 2 um fingers. Mr and Mt have 4 um fingers, and the reference current that hootir.notch gives for them reads 0.4 to 0.9 % above ngspice.
- Fixed part of an instance. The model adds to each instance's capacitances a part that does not grow with width (Cgg of sg13_lv_nmos at L 0.5 um is 3.174 fF/um times W plus 0.79 fF at the bias above), and a lookup scales it with width like the rest. The table device is 40 um wide, between the mirror's 8 um and Mn's 144 um, so that Mn reads about 0.5 % high in Cgg where a 10 um table device read it 2.3 % high. Magic's extraction splits each device into single-finger instances, each with its own fixed part (see the R3 check in [notch](notch.md)).
- Noise. sid is the white drain noise that the model gives. Flicker noise is not tabulated (its corner is near 9 MHz at the R1 point). The induced gate noise is tabulated as the model gives it, and the shot noise of the gate leakage is not.
- Quasi-static. The capacitances are taken at 10 MHz from the quasi-static rfmode 0 model.
- The small table in tests/cases/tables_small serves the unit tests. It is generated by `make test-table` from tests/cases/tables_small.toml and is committed, and its own metadata names its generator.
