# Hootir

Hootir sizes image-reject low-noise amplifiers on the open IHP SG13G2 process. Its first block is a 5.25 GHz LNA with a third-order active notch at the 4.25 GHz image, ported to SG13G2 at 1.2 V with split stages. The tool solves the notch frequency and the notch current If together from gm/ID tables at every corner, and predicts the Monte Carlo spread of the notch.

One sizes file (design/sizes.toml), which the centring writes, drives the xschem schematics and the Magic layouts. Every view is built from source, and the sign-off judges the extracted layout over the specification's corners.

## What is built

| Cell | Views | State |
|---|---|---|
| notch_core | schematic, symbol, netlist, layout | Mn, the If mirror Mr and Mt, and the Cf bank, centred on the drawn notch |
| notch | schematic, symbol, netlist, layout, own extraction | notch_core with the spiral Lf and Cn at node X; its null is a binding row |
| notch_bias | schematic, symbol, netlist | the generator of the notch's reference current with the setting mirror nset[2:0]; no layout yet |
| stage1 | schematic, symbol, netlist | the cascode M1 and M1c with Cblock, Lg, Cex, Ls, Ld1 and the gate rppd, sized by `hootir stage1`; its bench tb_stage1 prints S11, the input impedance and NF into node X; no layout yet |

The tool so far reads the sizes, writes the views of the three cells, builds the gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at five corners (doc/tables.md), models the kit's spiral inductor2 from its drawn geometry with its capacitance to the substrate from FastCap2 field solves (doc/inductor.md), solves the notch current If_c and the null of the notch branch at every corner beside the paper's Eqs. (2) to (6), searches the law of the notch's bias generator together with the levers of the notch loop on a model of node X, with the oscillation current at every corner, draws the search's choice and centres its null on the extracted notch in rounds of layout, extraction and ngspice, and predicts the spread of the centred null over the kit's local mismatch term by term (doc/notch.md and doc/notch_bias.md). Everything else of the plan is listed, with its reason, in signoff/pending.

## Tools

The project needs the tools of the `chip` machine: ngspice, xschem, Magic, Netgen and KLayout, the IHP SG13G2 kit under PDK_ROOT (/opt/pdk), Python 3.11, GNU make, and the sign-off command `signoff`. `signoff` judges DRC, LVS, extraction and the specification rows on what the build made. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

The Makefile makes a Python venv in .venv with numpy, scipy, scikit-rf, jinja2, fastcap2, matplotlib and pytest on first use.

## Commands

On a fresh machine, from the repository root:

    make signoff    # builds every view and runs the sign-off
    make test       # builds the device tables and runs the tests

`make tables` builds the device tables alone (about two minutes of one core a corner, so `make -j2 tables` on two cores), and `make plots` draws them to build/plots. `make views` copies the rebuilt schematic views and the spiral model (models/inductor2.spice) over the committed ones after a change of the sizes. `make spiral-cap JOBS=2` solves the spirals' capacitance to the substrate with FastCap2 and writes models/spiral_capacitance.toml. It takes about an hour and up to 10 GB for one solve, so its result is committed, and the build only checks that the file still belongs to the kit's stack, the mesh counts, design/spiral_families.toml and the drawn spirals. `.venv/bin/hootir spiral --l-nh 3 --turns 3` picks the d of a spiral for a wanted L and prints L by the partial-inductance sum and by the current-sheet expression, and its capacitance by the field solves beside the edge count. `.venv/bin/hootir notch` prints, after `make tables`, the image and wanted frequency, If_c, the net real part and its slope, and the null impedance at every corner and at Q = 7, 10 and 14, for the paper's model and for the branch with the drain of Mn at vdd and at node X. `make bias-search JOBS=6` judges the grid of design/irlna.toml from its first cut of the notch (a few minutes on four to six workers) and writes the choice to design/notch_bias.toml, which is committed, and the build checks with `hootir check-bias` that it still follows from the design file, the tables and the spiral solves. `make centre JOBS=3` draws the choice, extracts it and runs ngspice at every corner in each round of its correction (about ten minutes for three rounds), and writes design/centring.toml and design/sizes.toml, which are committed. The build checks with `hootir check-centring` that the rounds, replayed on their recorded drawn nulls, still lead to the committed sizes. `make mismatch` prints the tool's sigma of the null at every corner, term by term, for the extracted notch and for the schematic's instances, and writes it to build/mismatch/. The sign-off's row notch_null_spread measures the same sigma over 40 mismatch samples. `make stage1` sizes stage 1 from the drain current and source resistance of design/irlna.toml at tt, prints the sizing report at Q = 10, 7 and 14 and the chain's stage-1 figures at every corner, and fails when the real part of the input impedance is not positive from 0.5 to 15 GHz with the notch at its maximum setting (build/stage1/report.txt, doc/stage1.md). `hootir centre` writes the sizes of stage 1 into design/sizes.toml beside the notch's. After a change of the design file, run `make bias-search` and then `make centre`. CI runs .ci/run, which installs what it needs, runs both commands and prints signoff/pending.

## Layout of the repository

| Folder | Holds |
|---|---|
| hootir/ | the sizing tool |
| design/ | design inputs with the first cut of the notch, the bias search's choice, the centring's rounds and the sizes of the notch and stage 1 |
| xschem/ | schematic templates, generated schematics and symbols, testbenches |
| layout/ | Magic Tcl generators, and the KLayout script that draws spirals with the kit's PCell |
| models/ | the generated spiral model and the committed field solves of the spirals |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest, with cases/ for inputs written here, fixtures/ for files from elsewhere and faults/ for planted patches |
| doc/ | design notes, studies and the design review table |
