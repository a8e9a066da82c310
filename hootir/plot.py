from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402  (the backend is chosen first)

from hootir.tables import TableError  # noqa: E402

VDS = 0.6
VSB = 0.0
DENSITY_FLOOR = 1e-3  # uA/um, the left edge of the plots
FT_FLOOR = 0.1  # GHz
STYLES = ("-", "--", ":", "-.")
COLOURS = ("tab:blue", "tab:red", "tab:green", "tab:purple", "tab:orange")


def plot_tables(tables, out, corners, lengths):
    """Draw gm/ID and fT against current density, one PNG a model; return the paths."""
    if len(lengths) > len(STYLES) or len(corners) > len(COLOURS):
        raise TableError(f"at most {len(STYLES)} lengths and {len(COLOURS)} corners a plot")
    loaded = [(corner, tables.corner(corner)) for corner in corners]
    models = loaded[0][1].models
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    paths = []
    for model in models:
        figure, (left, right) = plt.subplots(1, 2, figsize=(10, 4.2), constrained_layout=True)
        for colour, (corner, table) in zip(COLOURS, loaded):
            for style, l_um in zip(STYLES, lengths):
                curve = table.curve(model, l_um, VDS, VSB)
                density = curve.values["id"] / table.w_um * 1e6
                shown = density >= DENSITY_FLOOR
                label = f"{corner}, L {l_um:g} um"
                left.plot(density[shown], curve.gm_id()[shown], style, color=colour, label=label)
                right.plot(density[shown], curve.ft()[shown] / 1e9, style, color=colour,
                           label=label)

        for axes, name in ((left, "gm/ID (1/V)"), (right, "fT (GHz), total gate capacitance")):
            axes.set_xscale("log")
            axes.set_xlabel("drain current density (uA/um)")
            axes.set_ylabel(name)
            axes.grid(True, which="both", alpha=0.3)
        right.set_yscale("log")
        right.set_ylim(bottom=FT_FLOOR)
        right.legend(fontsize=7)
        figure.suptitle(f"{model}, Vds {VDS:g} V, Vsb {VSB:g} V, "
                        f"{loaded[0][1].meta['ng']} fingers of "
                        f"{loaded[0][1].w_um / loaded[0][1].meta['ng']:g} um")
        path = out / f"{model}.png"
        figure.savefig(path, dpi=110)
        plt.close(figure)
        paths.append(path)
    return paths
