import argparse
import sys
from dataclasses import replace
from pathlib import Path

from hootir import (bias_search, capacitance, centring, drawn, extraction, form, generator,
                    inductor, mismatch, model_lib, network, nodex, notch, render,
                    spiral_capacitance, stack, stage1, tables)
from hootir.sizes import SizesError, layout_params, read_sizes


CAPACITANCE = "models/spiral_capacitance.toml"
FAMILIES = "design/spiral_families.toml"


def _write_whole(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text, encoding="utf-8")
    partial.replace(path)


def _one_line(error):
    return str(error).replace("\n", " ")


# SUBCOMMANDS

def _schematic(arguments):
    sizes = read_sizes(arguments.sizes)
    views = {}
    for cell in render.cells(sizes):
        views.update(render.render_views(sizes, Path(arguments.sizes).as_posix(),
                                         arguments.templates, cell))
    render.write_views(views, arguments.out)


def _layout_params(arguments):
    text = layout_params(read_sizes(arguments.sizes))
    _write_whole(Path(arguments.out), text)


def _tidy_netlist(arguments):
    expected = None
    if arguments.sizes:
        # A cell's netlist holds the subcircuits of the cells below it
        sizes = read_sizes(arguments.sizes)
        expected = render.netlist_lines(sizes, arguments.cell)
        if arguments.cell == "notch":
            expected += render.netlist_lines(sizes, "notch_core")
    text = render.tidy_netlist(Path(arguments.raw).read_text(encoding="utf-8"), arguments.source,
                               expected, arguments.cell)
    _write_whole(Path(arguments.out), text)


def _form(arguments):
    differences = form.compare_files(arguments.schematic, arguments.extracted)
    for difference in differences:
        print(difference)
    return 1 if differences else 0


def _tables_deck(arguments):
    sweep = tables.read_sweep(arguments.sweep)
    text = tables.render_deck(sweep, arguments.corner, arguments.raw)
    _write_whole(Path(arguments.out), text)


def _tables_pack(arguments):
    sweep = tables.read_sweep(arguments.sweep)
    tables.check_log(arguments.log)
    meta, axes, arrays = tables.pack(sweep, arguments.corner, arguments.raw)
    tables.write_table(arguments.out, meta, axes, arrays)


def _spiral(arguments):
    found = inductor.design(arguments.l_nh * 1e-9, arguments.w_um, arguments.s_um, arguments.turns,
                            arguments.steps)
    spiral = found.spiral
    print(f"inductor2 for {arguments.l_nh:g} nH: w {spiral.width_um:g} um, s {spiral.space_um:g} um, "
          f"{spiral.turns} turns, d {spiral.inner_um:.2f} um (outer {spiral.outer_um:.2f} um)")
    print(f"  L by the sum {found.l_sum_h * 1e9:.4f} nH, by the current-sheet expression "
          f"{found.l_sheet_h * 1e9:.4f} nH, after {found.steps} steps")
    edges = inductor.oxide_capacitance(spiral)
    print(f"  R {inductor.series_resistance(found.l_sum_h):.3f} ohm at Q {inductor.Q_DEFAULT:g}")
    try:
        solved = _solves(arguments).capacitance(spiral)
        print(f"  substrate capacitance {solved * 1e15:.1f} fF by the field solves "
              f"({edges * 1e15:.1f} fF by the edge count)")
    except spiral_capacitance.SpiralCapacitanceError as error:
        print(f"  substrate capacitance not solved ({_one_line(error)}); "
              f"{edges * 1e15:.1f} fF by the edge count")


def _stale(path, sizes, families, itf):
    """The committed field solves and every way in which they no longer belong."""
    table = spiral_capacitance.load(path)
    return table, spiral_capacitance.stale(
        table, stack.read_itf(itf), capacitance.Mesh(), spiral_capacitance.read_families(families),
        model_lib.drawn_spirals(read_sizes(sizes)))


def _solves(arguments):
    """The committed field solves, refused when they no longer belong to the kit's stack,
    the mesh counts, the families and the drawn spirals of the sizes."""
    sizes = getattr(arguments, "sizes", None) or "design/sizes.toml"
    table, problems = _stale(arguments.capacitance, sizes, FAMILIES, stack.kit_itf())
    if problems:
        raise spiral_capacitance.SpiralCapacitanceError(
            f"{arguments.capacitance} is stale ({problems[0]}): make spiral-cap")
    return table


def _spiral_cap(arguments):
    itf = stack.read_itf(arguments.itf)
    families = spiral_capacitance.read_families(arguments.families)
    drawn = model_lib.drawn_spirals(read_sizes(arguments.sizes))
    mesh = capacitance.Mesh()
    data = spiral_capacitance.generate(families, drawn, itf, mesh, arguments.jobs)
    sources = f"{Path(arguments.families).as_posix()} and {Path(arguments.sizes).as_posix()}"
    _write_whole(Path(arguments.out), spiral_capacitance.render(data, itf, mesh, sources))
    for entry in data["drawn"]:
        print(f"{entry['name']}: {entry['capacitance_f'] * 1e15:.2f} fF solved, "
              f"{entry['bound_f'] * 1e15:.2f} fF with oxide everywhere, "
              f"{entry['edge_count_f'] * 1e15:.2f} fF by the edge count, "
              f"{entry['change']:+.2%} with every mesh count doubled")


def _verdict(path, problems, remedy, good):
    """Print what a check of a committed file found; the exit code."""
    for problem in problems:
        print(f"hootir: {path}: {problem}", file=sys.stderr)
    if problems:
        print(f"hootir: {path} is stale: {remedy}", file=sys.stderr)
        return 1
    print(f"{path} {good}")
    return 0


def _check_spiral_cap(arguments):
    _, problems = _stale(arguments.capacitance, arguments.sizes, arguments.families,
                         arguments.itf)
    return _verdict(arguments.capacitance, problems, "make spiral-cap",
                    "belongs to this stack, these mesh counts, families and sizes")


def _model_lib(arguments):
    spirals = model_lib.modelled_spirals(read_sizes(arguments.sizes))
    text = model_lib.render_library(spirals, Path(arguments.sizes).as_posix(), _solves(arguments))
    _write_whole(Path(arguments.out), text)


def _extract_notch(arguments):
    pins = Path(arguments.pins)
    drawn = extraction.read_spiral_pins(pins.read_text(encoding="utf-8"), arguments.pins)
    spiral = inductor.Spiral(drawn["w_um"], drawn["s_um"], drawn["d_um"], drawn["turns"])
    capacitance = _solves(arguments).capacitance(spiral)
    leads = extraction.read_leads(Path(arguments.leads).read_text(encoding="utf-8"), arguments.leads)
    lead_h = extraction.lead_inductance(spiral, leads)
    text = extraction.own_extraction(
        Path(arguments.wiring).read_text(encoding="utf-8"), "notch", ["x", "inotch", "vdd", "vss"],
        [("Lf", ("x", "gate"), "vss", drawn, capacitance, lead_h)])
    _write_whole(Path(arguments.out), text)
    print(f"notch: Lf metal to substrate {capacitance * 1e15:.1f} fF, outside leads "
          f"{lead_h * 1e12:.2f} pH, wiring in all {extraction.wiring_capacitance(text) * 1e15:.1f} fF")


def _notch(arguments):
    corners = notch.read_corners(arguments.limits)
    model = notch.Notch(tables.Tables(arguments.tables), read_sizes(arguments.sizes), corners,
                        _solves(arguments), arguments.lead_ph * 1e-12)
    text = notch.report(notch.solve_all(model, notch.cases(corners, arguments.q)))
    print(text, end="")
    if arguments.out:
        _write_whole(Path(arguments.out), text)


def _bias_search(arguments):
    search, grid = bias_search.build(arguments.design, tables.Tables(arguments.tables),
                                     arguments.limits, _solves(arguments))
    print(f"judging {grid.count()} candidates with {arguments.jobs} workers")
    result = bias_search.run(search, grid, arguments.jobs)
    result["inputs"] = bias_search.fingerprint(arguments.design, arguments.capacitance)
    print(f"{result['passed']} of {result['count']} pass; the least cost is "
          f"{bias_search.summary(result['pick'])}")
    for name, cost in result["lever_costs"].items():
        print(f"  {name}: {'not judged' if cost is None else f'{cost:+.2f} dB'}")
    for item in result["stability"]:
        osc = "none in the tables' range" if item.if_osc_a is None else (
            f"If_osc {item.if_osc_a * 1e3:.4f} mA (setting {item.setting:.1f}) at "
            f"{item.ring_hz / 1e6:.1f} MHz, {item.margin:+.1%} over the maximum")
        print(f"  {item.label}: maximum {item.if_maximum_a * 1e3:.4f} mA, {osc}")
    _write_whole(Path(arguments.out), bias_search.render(result, search))


def _check_bias(arguments):
    search, _ = bias_search.build(arguments.design, tables.Tables(arguments.tables),
                                  arguments.limits, _solves(arguments))
    inputs = bias_search.fingerprint(arguments.design, arguments.capacitance)
    problems = bias_search.check(arguments.choice, search, inputs)
    return _verdict(arguments.choice, problems, "make bias-search",
                    "follows from its inputs and still passes")


def _centring(arguments):
    return centring.build(arguments.design, arguments.choice, tables.Tables(arguments.tables),
                          arguments.limits, arguments.config, _solves(arguments))


def _centre(arguments):
    model = _centring(arguments)
    work = Path(arguments.work)
    setting = model.first_cut["notch_bias"]["nominal"]

    def build_and_measure(number, sizes_text):
        folder = work / f"round_{number}"
        print(f"round {number}: drawing and extracting in {folder}")
        views = drawn.build(folder, sizes_text)
        return drawn.measure(folder / "ac", model.corners, views, setting, arguments.jobs)

    result = centring.run(model, build_and_measure)
    result.inputs = bias_search.fingerprint(arguments.design, arguments.choice,
                                            arguments.capacitance)
    for line in centring.report(result, model):
        print(line)
    record = centring.render(result, model)
    sizes = model.sizes_text(result.drawn)
    _write_whole(Path(arguments.out), record)
    _write_whole(Path(arguments.sizes_out), sizes)


def _check_centring(arguments):
    model = _centring(arguments)
    inputs = bias_search.fingerprint(arguments.design, arguments.choice, arguments.capacitance)
    problems = centring.check(arguments.record, arguments.sizes, model, inputs)
    return _verdict(arguments.record, problems, "make centre",
                    "follows from its inputs and the recorded drawn nulls, and so do the sizes")


def _mismatch(arguments):
    # The kit's files and the netlists are read first, so that a fault in them stops the
    # command before the model is built
    coefficients = mismatch.read_coefficients(arguments.models)
    bench = mismatch.read_bench(arguments.notch, arguments.bias)
    model = _centring(arguments)
    spread = mismatch.Spread(model, arguments.record, bench, coefficients)
    spreads = spread.all_corners()
    lines = mismatch.report(spreads, model.window_hz, spread.coefficients, spread.setting)
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if arguments.out:
        _write_whole(Path(arguments.out), text)


def _stage1(arguments):
    device_tables = tables.Tables(arguments.tables)
    solves = _solves(arguments)
    inputs = stage1.read_inputs(arguments.design, arguments.limits)
    corners = generator.read_corners(arguments.limits)
    tt = next(corner for corner in corners if corner.name == "tt")
    resistors = generator.Resistors()
    sizings = {}
    for q in (inputs.q, *arguments.q):
        sizer = stage1.Sizer(replace(inputs, q=q), device_tables.corner("tt"), tt, solves,
                             resistors)
        sizings[q] = sizer.size()
    coefficients = mismatch.read_coefficients(arguments.models)
    bench = mismatch.read_bench(arguments.notch, arguments.bias)
    model = _centring(arguments)
    search = model.search
    sizes = read_sizes(arguments.sizes)
    record = tables.load_toml(arguments.record, centring.CentringError)
    chain = search.chain.with_sizes(sizes)
    if sizes.get("stage1") != chain.stage1:
        raise stage1.Stage1Error(f"{arguments.sizes} holds another stage 1 than the sizing gives; "
                                 f"run make centre")
    spread = mismatch.Spread(model, arguments.record, bench, coefficients)
    measured = {name: item.if_a for name, item in spread.measured.items()}
    figure_sets = {
        "schematic": stage1.corner_figures(chain, stage1.drawn_branch(sizes, model.levers),
                                           stage1.recorded_currents(record, chain.corners),
                                           search.maximum),
        "extracted": stage1.corner_figures(spread.chain, spread.branch, measured, search.maximum)}
    rows = record.get("stability", [])
    sources = (f"{arguments.design}, the tables, {arguments.capacitance}, {arguments.choice}, "
               f"{arguments.sizes}, {arguments.record} and the netlists "
               f"{', '.join(arguments.notch + arguments.bias)}")
    text = stage1.render_report(sizings, figure_sets, rows, sources)
    print(text, end="")
    # A failed check leaves no report, so that make runs the check again
    for view, figures in figure_sets.items():
        for item in figures:
            stage1.check_positive(item.least, f"{item.corner}, notch {view}, at the maximum "
                                               f"setting")
    if arguments.out:
        _write_whole(Path(arguments.out), text)


def _plot(arguments):
    from hootir import plot

    for path in plot.plot_tables(tables.Tables(arguments.tables), arguments.out,
                                 corners=arguments.corners, lengths=arguments.lengths):
        print(path)


def _centring_inputs(command):
    command.add_argument("--design", default="design/irlna.toml")
    command.add_argument("--choice", default="design/notch_bias.toml")
    command.add_argument("--tables", default="build/tables", help="folder of the tables")
    command.add_argument("--limits", default="signoff/irlna.limits.toml")
    command.add_argument("--config", default="signoff/irlna.toml",
                         help="sign-off configuration with the null's row")
    command.add_argument("--capacitance", default=CAPACITANCE, help="committed field solves")


def _bench_netlists(command):
    """The centring's record and the notch as the zin bench simulates it."""
    command.add_argument("--record", default="design/centring.toml")
    command.add_argument("--notch", nargs="+", default=["build/extraction/notch.spice"],
                         help="netlists of the notch as the zin bench simulates it")
    command.add_argument("--bias", nargs="+", default=["build/xschem/notch_bias.spice"],
                         help="netlists of the generator as the zin bench simulates it")
    command.add_argument("--models", help="the kit's ngspice models (default: under PDK_ROOT)")


def _parser():
    parser = argparse.ArgumentParser(prog="hootir", description="Sizing tool of the image-reject LNA.")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("schematic", help="write the .sch and .sym of notch_core, notch, "
                                  "notch_bias and, when the sizes hold it, stage1")
    command.add_argument("--sizes", default="design/sizes.toml")
    command.add_argument("--out", required=True, help="folder of the views")
    command.add_argument("--templates", help="folder of the jinja2 templates "
                         "(default: xschem/templates of the project)")
    command.set_defaults(run=_schematic)

    command = commands.add_parser("layout-params", help="write the sizes as Tcl for Magic")
    command.add_argument("--sizes", default="design/sizes.toml")
    command.add_argument("--out", required=True, help="Tcl file to write")
    command.set_defaults(run=_layout_params)

    command = commands.add_parser("tidy-netlist", help="make a netlist from xschem reproducible")
    command.add_argument("raw", help="netlist as xschem wrote it")
    command.add_argument("--source", required=True, help="schematic, as named in the project")
    command.add_argument("--sizes", help="sizes file whose device lines the netlist must hold")
    command.add_argument("--cell", default=render.CELL, choices=tuple(render.PORTS))
    command.add_argument("--out", required=True)
    command.set_defaults(run=_tidy_netlist)

    command = commands.add_parser("form", help="compare the device form of two netlists")
    command.add_argument("schematic", help="netlist of the schematic")
    command.add_argument("extracted", help="netlist extracted from the layout")
    command.set_defaults(run=_form)

    command = commands.add_parser("tables-deck", help="write the ngspice sweep of one corner")
    command.add_argument("--sweep", default="design/tables.toml")
    command.add_argument("--corner", required=True)
    command.add_argument("--raw", default="sweep.raw", help="raw file that the deck writes")
    command.add_argument("--out", required=True, help="deck to write")
    command.set_defaults(run=_tables_deck)

    command = commands.add_parser("tables-pack", help="turn the raw file of a sweep into a table")
    command.add_argument("--sweep", default="design/tables.toml")
    command.add_argument("--corner", required=True)
    command.add_argument("--raw", required=True, help="raw file of the sweep")
    command.add_argument("--log", required=True, help="what ngspice printed in the sweep")
    command.add_argument("--out", required=True, help="table to write (.npz)")
    command.set_defaults(run=_tables_pack)

    command = commands.add_parser("spiral", help="pick the d of an inductor2 for a wanted L")
    command.add_argument("--l-nh", type=float, required=True)
    command.add_argument("--w-um", type=float, default=10.0)
    command.add_argument("--s-um", type=float, default=2.1)
    command.add_argument("--turns", type=int, help="default: the fewest that reach L")
    command.add_argument("--steps", type=int, default=inductor.DESIGN_STEPS,
                         help="most sums of the secant search")
    command.add_argument("--capacitance", default=CAPACITANCE, help="committed field solves")
    command.set_defaults(run=_spiral)

    command = commands.add_parser("spiral-cap", help="solve the spirals' capacitance to the "
                                  "substrate with FastCap2 and write the committed file")
    command.add_argument("--sizes", default="design/sizes.toml")
    command.add_argument("--families", default=FAMILIES)
    command.add_argument("--itf", default=str(stack.kit_itf()), help="the kit's ITF stack")
    command.add_argument("--jobs", type=int, default=1, help="solves side by side")
    command.add_argument("--out", required=True)
    command.set_defaults(run=_spiral_cap)

    command = commands.add_parser("check-spiral-cap", help="check that the committed field solves "
                                  "belong to this stack, mesh, families and sizes")
    command.add_argument("--capacitance", default=CAPACITANCE)
    command.add_argument("--sizes", default="design/sizes.toml")
    command.add_argument("--families", default=FAMILIES)
    command.add_argument("--itf", default=str(stack.kit_itf()), help="the kit's ITF stack")
    command.set_defaults(run=_check_spiral_cap)

    command = commands.add_parser("model-lib", help="write the inductor2 model of the spirals of the sizes")
    command.add_argument("--sizes", default="design/sizes.toml")
    command.add_argument("--capacitance", default=CAPACITANCE, help="committed field solves")
    command.add_argument("--out", required=True)
    command.set_defaults(run=_model_lib)

    command = commands.add_parser("extract-notch",
                                  help="add Lf to Magic's extraction of notch without its spiral")
    command.add_argument("--wiring", required=True, help="Magic's netlist of notch without Lf")
    command.add_argument("--pins", required=True, help="pin file of Lf from layout/inductor2.py")
    command.add_argument("--leads", required=True, help="lead file of Lf from layout/notch.tcl")
    command.add_argument("--sizes", default="design/sizes.toml",
                         help="sizes whose drawn spirals the field solves must hold")
    command.add_argument("--capacitance", default=CAPACITANCE, help="committed field solves")
    command.add_argument("--out", required=True)
    command.set_defaults(run=_extract_notch)

    command = commands.add_parser("notch", help="solve If_c and the null of the notch branch at "
                                  "every corner, beside Eqs. (2) to (6)")
    command.add_argument("--sizes", default="design/sizes.toml")
    command.add_argument("--tables", default="build/tables", help="folder of the tables")
    command.add_argument("--limits", default="signoff/irlna.limits.toml",
                         help="specification whose corners are solved")
    command.add_argument("--q", nargs="+", type=float, default=list(notch.Q_CASES),
                         help="Q of Lf at 5.25 GHz and 27 C")
    command.add_argument("--capacitance", default=CAPACITANCE, help="committed field solves")
    command.add_argument("--lead-ph", type=float, default=0.0,
                         help="inductance of leads outside the spiral's PCell")
    command.add_argument("--out", help="markdown file of the table")
    command.set_defaults(run=_notch)

    command = commands.add_parser("bias-search", help="search the notch generator's law with the "
                                  "loop's levers, and write the choice")
    command.add_argument("--design", default="design/irlna.toml")
    command.add_argument("--tables", default="build/tables", help="folder of the tables")
    command.add_argument("--limits", default="signoff/irlna.limits.toml")
    command.add_argument("--capacitance", default=CAPACITANCE, help="committed field solves")
    command.add_argument("--jobs", type=int, default=1, help="worker processes")
    command.add_argument("--out", default="design/notch_bias.toml")
    command.set_defaults(run=_bias_search)

    command = commands.add_parser("check-bias", help="check that the committed choice of the "
                                  "bias search still follows from its inputs")
    command.add_argument("--choice", default="design/notch_bias.toml")
    command.add_argument("--design", default="design/irlna.toml")
    command.add_argument("--tables", default="build/tables", help="folder of the tables")
    command.add_argument("--limits", default="signoff/irlna.limits.toml")
    command.add_argument("--capacitance", default=CAPACITANCE, help="committed field solves")
    command.set_defaults(run=_check_bias)

    command = commands.add_parser("centre", help="draw the choice, centre its null on the "
                                  "extracted notch, and write the sizes")
    _centring_inputs(command)
    command.add_argument("--work", default="build/centring", help="folder of the rounds")
    command.add_argument("--jobs", type=int, default=1, help="ngspice runs side by side")
    command.add_argument("--out", default="design/centring.toml")
    command.add_argument("--sizes-out", default="design/sizes.toml")
    command.set_defaults(run=_centre, sizes="design/sizes.toml")

    command = commands.add_parser("mismatch", help="predict the spread of the centred null "
                                  "from the kit's local mismatch, term by term")
    _bench_netlists(command)
    command.add_argument("--out", help="file of the report")
    _centring_inputs(command)
    command.set_defaults(run=_mismatch)

    command = commands.add_parser("check-centring", help="check that the committed centring "
                                  "and the sizes still follow from their inputs")
    command.add_argument("--record", default="design/centring.toml")
    command.add_argument("--sizes", default="design/sizes.toml")
    _centring_inputs(command)
    command.set_defaults(run=_check_centring)

    command = commands.add_parser("stage1", help="size stage 1 at tt, report it at every "
                                  "corner and check that its input resistance stays positive")
    _centring_inputs(command)
    _bench_netlists(command)
    command.add_argument("--sizes", default="design/sizes.toml")
    command.add_argument("--q", nargs="*", type=float, default=[7.0, 14.0],
                         help="other Q of the spirals to size at, for the report")
    command.add_argument("--out", help="file of the report")
    command.set_defaults(run=_stage1)

    command = commands.add_parser("plot", help="draw gm/ID and fT against current density")
    command.add_argument("--tables", default="build/tables", help="folder of the tables")
    command.add_argument("--corners", nargs="+", default=["tt", "slow_hot", "fast_cold"])
    command.add_argument("--lengths", nargs="+", type=float, default=[0.13, 0.5, 1.0],
                         help="lengths in um")
    command.add_argument("--out", required=True, help="folder of the PNG files")
    command.set_defaults(run=_plot)
    return parser


def main(argv=None):
    arguments = _parser().parse_args(argv)
    try:
        return arguments.run(arguments) or 0
    except SizesError as error:
        print(f"hootir: {_one_line(error)}", file=sys.stderr)
        return 2
    except (render.TemplateError, render.NetlistError, form.FormError, tables.TableError,
            extraction.ExtractionError, inductor.InductorError, model_lib.ModelError,
            notch.NotchError, capacitance.CapacitanceError, stack.StackError,
            spiral_capacitance.SpiralCapacitanceError, bias_search.SearchError, nodex.ChainError,
            network.NetworkError, generator.GeneratorError, centring.CentringError,
            drawn.DrawnError, mismatch.MismatchError, stage1.Stage1Error, OSError) as error:
        print(f"hootir: {_one_line(error)}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
