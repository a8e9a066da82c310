import math
from pathlib import Path

import jinja2
import numpy as np

from hootir import inductor
from hootir.render import TemplateError, template_environment
from hootir.sizes import STAGE1
from hootir.spiral_capacitance import SpiralCapacitanceError

FIT_SPAN = (0.8, 1.25)  # of each drawn d, the range the model's fit holds
FIT_POINTS = 9
FIT_LIMIT = 2e-3  # relative, largest error of the fitted L over the span
DRAWN = ("lf",)  # spirals drawn in a layout, each with a field solve of its own
STAGE1_SPIRALS = ("lg", "ls", "ld1")  # modelled, but stage1 has no layout yet


class ModelError(Exception):
    """A model library that cannot be written for the spirals of the sizes."""


def _spiral(entry):
    return inductor.Spiral(entry["w_um"], entry["s_um"], entry["d_um"], entry["turns"])


def drawn_spirals(sizes):
    """The spirals that a layout draws, by name, as hootir.inductor.Spiral."""
    return {name: _spiral(sizes[name]) for name in DRAWN}


def modelled_spirals(sizes):
    """The spirals that the model library covers, by name: the drawn ones and, when the
    sizes hold stage1, its spirals as stage1.lg, stage1.ls and stage1.ld1."""
    found = drawn_spirals(sizes)
    if STAGE1 in sizes:
        for name in STAGE1_SPIRALS:
            found[f"{STAGE1}.{name}"] = _spiral(sizes[STAGE1][name])
    return found


def fit_family(spiral):
    """Quadratic in d (um) of L by the sum for the width, spacing and turns of one drawn
    spiral, over FIT_SPAN of its d."""
    least = inductor.min_inner_um(spiral.width_um, spiral.space_um, spiral.turns)
    low = max(spiral.inner_um * FIT_SPAN[0], least)
    high = spiral.inner_um * FIT_SPAN[1]
    openings = np.linspace(low, high, FIT_POINTS)
    shapes = [inductor.Spiral(spiral.width_um, spiral.space_um, float(d), spiral.turns)
              for d in openings]
    values = np.array([inductor.inductance(shape) for shape in shapes])
    l_fit = np.polyfit(openings, values, 2)
    worst = float(np.max(np.abs(np.polyval(l_fit, openings) / values - 1)))
    # Between the samples
    middle = (openings[:-1] + openings[1:]) / 2
    between = [inductor.inductance(inductor.Spiral(spiral.width_um, spiral.space_um, float(d),
                                                   spiral.turns)) for d in middle]
    worst = max(worst, float(np.max(np.abs(np.polyval(l_fit, middle) / between - 1))))
    if worst > FIT_LIMIT:
        raise ModelError(f"the fit of L over d {low:.1f} to {high:.1f} um misses the sum "
                         f"by {worst:.3%}, above {FIT_LIMIT:.3%}")
    return {"low_um": low, "high_um": high, "l_fit": l_fit, "worst": worst}


def grid_range(low_um, high_um):
    """The part of low_um to high_um on the 0.01 um grid that the model prints."""
    return (math.ceil(round(low_um * 100, 6)) / 100, math.floor(round(high_um * 100, 6)) / 100)


def render_library(spirals, source, table, q=inductor.Q_DEFAULT, f_hz=inductor.F_DEFAULT_HZ):
    """Text of models/inductor2.spice for the spirals (name -> Spiral), with the
    substrate capacitance from the fits of the committed field solves (table)."""
    if not spirals:
        raise ModelError("no spirals to model")
    grouped = {}
    for name, spiral in spirals.items():
        grouped.setdefault((spiral.width_um, spiral.space_um, spiral.turns), {})[name] = spiral
    families = []
    for (width, space, turns), named in sorted(grouped.items()):
        # One fit over the span of every member of a family
        members = list(named.values())
        names = ", ".join(named)
        widest = max(members, key=lambda spiral: spiral.inner_um)
        narrowest = min(members, key=lambda spiral: spiral.inner_um)
        if widest.inner_um * FIT_SPAN[0] > narrowest.inner_um * FIT_SPAN[1]:
            raise ModelError(f"spirals {names} of w {width:g} um, s {space:g} um and {turns} "
                             f"turns are too far apart in d for one fit")
        fit = fit_family(inductor.Spiral(width, space, math.sqrt(widest.inner_um *
                                                                 narrowest.inner_um), turns))
        l2, l1, l0 = fit["l_fit"]
        try:
            entry = table.family_entry(widest)
            solved_low, solved_high = table.solved_range(widest)
        except SpiralCapacitanceError as error:
            raise ModelError(f"{names}: {error}") from None
        low, high = grid_range(max(fit["low_um"], solved_low), min(fit["high_um"], solved_high))
        for name, spiral in named.items():
            if not low <= spiral.inner_um <= high:
                raise ModelError(f"{name}: d {spiral.inner_um:g} um lies outside {low:.2f} to "
                                 f"{high:.2f} um, where both fits of its family hold")
        c2, c1, c0 = entry["fit"]
        families.append({"w": f"{width:g}", "s": f"{space:g}", "turns": turns,
                         "low": f"{low:.2f}", "high": f"{high:.2f}",
                         "worst": f"{fit['worst']:.2%}",
                         "l2": f"{l2:.6e}", "l1": f"{l1:.6e}", "l0": f"{l0:.6e}",
                         "c2": f"{c2:.6e}", "c1": f"{c1:.6e}", "c0": f"{c0:.6e}"})
    environment = template_environment(Path(__file__).resolve().parent / "templates")
    context = {"notice": f"Generated by hootir model-lib from {source} and {table.source}. "
                         f"Do not edit.",
               "q": f"{q:g}", "f_hz": f"{f_hz:g}", "f_ghz": f"{f_hz / 1e9:g}",
               "tc1": f"{inductor.TOPMETAL2_TC1:g}", "families": families}
    try:
        return environment.get_template("inductor2.spice.j2").render(context)
    except jinja2.TemplateError as error:
        raise TemplateError(f"inductor2.spice.j2: {error}") from None
