import hashlib
import math
import numbers
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hootir import capacitance, inductor
from hootir.stack import StackError
from hootir.tables import load_toml

GENERATOR = "hootir spiral-cap"
POINTS = 5  # openings solved in each family
FIT_LIMIT = 0.02  # a drawn spiral's own solve against the fit
REFINEMENT_LIMIT = 0.02  # change of a drawn spiral's solve with every mesh count doubled
MATCH = 1e-9  # relative, for geometry read back from the file


class SpiralCapacitanceError(Exception):
    """A capacitance file that is missing, garbled or stale, or a spiral it does not cover."""


# FAMILIES

@dataclass(frozen=True)
class Family:
    width_um: float
    space_um: float
    turns: int

    def spiral(self, inner_um):
        return inductor.Spiral(self.width_um, self.space_um, inner_um, self.turns)

    def openings(self):
        """POINTS openings from the least the PCell draws to the inverse's limit."""
        least = inductor.min_inner_um(self.width_um, self.space_um, self.turns)
        if least >= inductor.INNER_LIMIT_UM:
            raise SpiralCapacitanceError(f"{self.turns} turns of {self.width_um:g} um at "
                                         f"{self.space_um:g} um need an opening of {least:.3f} "
                                         f"um, above the limit of {inductor.INNER_LIMIT_UM:g} um")
        return [float(value) for value in np.linspace(least, inductor.INNER_LIMIT_UM, POINTS)]

    def label(self):
        return f"w {self.width_um:g} um, s {self.space_um:g} um, {self.turns} turns"


def family_of(spiral):
    return Family(spiral.width_um, spiral.space_um, spiral.turns)


def _number(entry, key, where, integral=False):
    value = entry.get(key) if isinstance(entry, dict) else None
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or \
            (integral and not isinstance(value, numbers.Integral)) or not math.isfinite(value):
        raise SpiralCapacitanceError(f"{where}: {key} must be a {'whole ' if integral else ''}"
                                     f"number, got {value!r}")
    return int(value) if integral else float(value)


def read_families(path):
    """The families of design/spiral_families.toml, in its order."""
    data = load_toml(path, SpiralCapacitanceError)
    entries = data.get("family")
    if not isinstance(entries, list) or not entries:
        raise SpiralCapacitanceError(f"{path}: no [[family]] entries")
    families = []
    for number, entry in enumerate(entries, 1):
        where = f"{path}: family {number}"
        family = Family(_number(entry, "w_um", where), _number(entry, "s_um", where),
                        _number(entry, "turns", where, integral=True))
        try:
            family.spiral(inductor.min_inner_um(family.width_um, family.space_um, family.turns))
        except inductor.InductorError as error:
            raise SpiralCapacitanceError(f"{where}: {error}") from None
        if family in families:
            raise SpiralCapacitanceError(f"{where}: {family.label()} is listed twice")
        families.append(family)
    return families


# FIT

def fit(openings, values):
    """Quadratic in d (um) of the capacitance, and its largest relative miss."""
    openings = np.asarray(openings, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(openings) != POINTS or len(values) != POINTS:
        raise SpiralCapacitanceError(f"a fit needs {POINTS} openings, got {len(openings)}")
    coefficients = np.polyfit(openings, values, 2)
    worst = float(np.max(np.abs(np.polyval(coefficients, openings) / values - 1)))
    return [float(value) for value in coefficients], worst


def miss(coefficients, inner_um, capacitance_f):
    """Relative difference of a solve from the fit at its opening."""
    return float(np.polyval(coefficients, inner_um) / capacitance_f - 1)


# GENERATOR

def generate(families, drawn, stack, mesh, jobs=1):
    """Every solve of the file: the families at POINTS openings, each drawn spiral at its
    own d with the stack, the same with every mesh count doubled, with oxide everywhere,
    and its turns alone with oxide everywhere. drawn maps names to Spiral."""
    for name, spiral in drawn.items():
        if family_of(spiral) not in families:
            raise SpiralCapacitanceError(f"drawn spiral {name} ({family_of(spiral).label()}) "
                                         f"belongs to no family that is solved")
    # The refinement is the largest solve, so it starts first, beside small ones
    cases, keys, labels = [], [], []
    for name, spiral in drawn.items():
        segments = inductor.segments(spiral)
        for key, chosen, oxide, label in (
                ("refinement", mesh.doubled(), False, "with every mesh count doubled"),
                ("drawn", mesh, False, "at its own d"), ("bound", mesh, True, "in oxide everywhere")):
            cases.append((segments, stack, chosen, oxide))
            keys.append((key, name, None))
            labels.append(f"drawn spiral {name} {label}")
        cases.append((inductor.turn_segments(spiral), stack, mesh, True))
        keys.append(("turns", name, None))
        labels.append(f"the turns of drawn spiral {name} in oxide everywhere")
    for family in families:
        for inner in family.openings():
            cases.append((inductor.segments(family.spiral(inner)), stack, mesh, False))
            keys.append(("point", family, inner))
            labels.append(f"{family.label()} at d {inner:.3f} um")
    try:
        results = capacitance.solve_many(cases, jobs, labels)
    except capacitance.CapacitanceError as error:
        raise SpiralCapacitanceError(str(error)) from None
    solved = dict(zip(keys, results))

    data = {"families": [], "drawn": []}
    for family in families:
        points = []
        for inner in family.openings():
            result = solved[("point", family, inner)]
            points.append(_point(family.spiral(inner), result, stack, mesh))
        coefficients, worst = fit([point["d_um"] for point in points],
                                  [point["capacitance_f"] for point in points])
        if worst > FIT_LIMIT:
            raise SpiralCapacitanceError(f"{family.label()}: the fit misses its own points by "
                                         f"up to {worst:.2%}, beyond {FIT_LIMIT:.0%}")
        data["families"].append({"family": family, "points": points, "fit": coefficients,
                                 "worst": worst})
    for name, spiral in drawn.items():
        family = next(entry for entry in data["families"] if entry["family"] == family_of(spiral))
        entry = {"name": name, "w_um": spiral.width_um, "s_um": spiral.space_um,
                 "turns": spiral.turns, **_point(spiral, solved[("drawn", name, None)], stack, mesh)}
        entry["miss"] = miss(family["fit"], spiral.inner_um, entry["capacitance_f"])
        if abs(entry["miss"]) > FIT_LIMIT:
            raise SpiralCapacitanceError(f"drawn spiral {name} solves to "
                                         f"{entry['capacitance_f'] * 1e15:.2f} fF, and the fit "
                                         f"of its family lies {entry['miss']:+.2%} from that, "
                                         f"beyond {FIT_LIMIT:.0%}")
        refined = solved[("refinement", name, None)]
        entry["refined_f"] = refined.capacitance_f
        entry["refined_panels"] = refined.conductor_panels + refined.interface_panels
        entry["refined_depth"] = refined.depth
        entry["change"] = float(refined.capacitance_f / entry["capacitance_f"] - 1)
        if abs(entry["change"]) > REFINEMENT_LIMIT:
            raise SpiralCapacitanceError(f"drawn spiral {name} moves by {entry['change']:+.2%} "
                                         f"with every mesh count doubled, beyond "
                                         f"{REFINEMENT_LIMIT:.0%}")
        entry["bound_f"] = solved[("bound", name, None)].capacitance_f
        entry["turns_f"] = solved[("turns", name, None)].capacitance_f
        data["drawn"].append(entry)
    last = solved[keys[-1]]
    data["stack"] = {"permittivity_below": last.permittivity_below,
                     "interfaces": [list(interface) for interface in last.interfaces]}
    return data


def _point(spiral, result, stack, mesh):
    return {"d_um": spiral.inner_um, "capacitance_f": result.capacitance_f,
            "edge_count_f": inductor.oxide_capacitance(spiral),
            "area_f": inductor.oxide_capacitance(spiral, fringe=False),
            "metal_um2": _metal(spiral), "solids": fingerprint(spiral, stack, mesh),
            "panels": result.conductor_panels + result.interface_panels,
            "depth": result.depth, "asymmetry": result.asymmetry}


def _metal(spiral):
    return sum(inductor.metal_area(inductor.segments(spiral)).values())


def fingerprint(spiral, stack, mesh):
    """sha256 of the solids that a solve of the spiral meshes, rounded to 1 nm."""
    digest = hashlib.sha256()
    for solid in capacitance.spiral_solids(inductor.segments(spiral), stack, mesh):
        numbers = [value for corner in solid.corners for value in corner]
        numbers += [solid.bottom_um, solid.top_um]
        digest.update((" ".join(f"{value:.3f}" for value in numbers)
                       + f" {solid.along} {solid.across} {solid.through}\n").encode())
    return digest.hexdigest()


def mesh_settings(mesh):
    return {**mesh.as_dict(), "margin": capacitance.MARGIN, "grade": capacitance.GRADE,
            "expansion_order": capacitance.EXPANSION_ORDER,
            "iteration_tolerance": capacitance.ITERATION_TOLERANCE,
            "asymmetry_limit": capacitance.ASYMMETRY_LIMIT}


def stack_values(stack):
    """The merged permittivity and the interfaces that a solve of the families sees."""
    below, _, interfaces = capacitance.merged_stack(stack, stack.conductor("TopMetal2").top_um)
    return {"permittivity_below": below,
            "interfaces": [list(interface) for interface in interfaces]}


def _stack_name(stack):
    """The stack's file, under PDK_ROOT where it lies there."""
    path = Path(stack.source).resolve()
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()
    try:
        return "$PDK_ROOT/" + path.relative_to(root).as_posix()
    except ValueError:
        return path.as_posix()


def render(data, stack, mesh, sources):
    """Text of the committed file."""
    lines = ["# Capacitance of the spirals to the substrate, solved by FastCap2.",
             f"# Generated by {GENERATOR} from {sources}. Do not edit.",
             "",
             f'generator = "{GENERATOR}"',
             "",
             "[stack]",
             f'file = "{_stack_name(stack)}"',
             f'technology = "{stack.technology}"',
             f'sha256 = "{stack.digest}"',
             f"permittivity_below = {data['stack']['permittivity_below']!r}",
             "interfaces = [" + ", ".join(
                 f"[{height!r}, {below!r}, {above!r}]"
                 for height, below, above in data["stack"]["interfaces"]) + "]",
             "",
             "[mesh]"]
    lines += [f"{key} = {value!r}" for key, value in mesh_settings(mesh).items()]
    for entry in data["families"]:
        family = entry["family"]
        lines += ["", "[[family]]", f"w_um = {family.width_um!r}", f"s_um = {family.space_um!r}",
                  f"turns = {family.turns}",
                  "fit = [" + ", ".join(repr(value) for value in entry["fit"]) + "]",
                  f"worst = {entry['worst']!r}"]
        for point in entry["points"]:
            lines += ["", "[[family.point]]"]
            lines += [f"{key} = {value!r}" for key, value in point.items()]
    for entry in data["drawn"]:
        lines += ["", "[[drawn]]", f'name = "{entry["name"]}"']
        lines += [f"{key} = {value!r}" for key, value in entry.items() if key != "name"]
    return "\n".join(lines) + "\n"


# THE COMMITTED FILE

@dataclass(frozen=True)
class Table:
    source: str
    data: dict

    def family_entry(self, spiral):
        for entry in self.data["family"]:
            if (_close(entry["w_um"], spiral.width_um) and _close(entry["s_um"], spiral.space_um)
                    and entry["turns"] == spiral.turns):
                return entry
        raise SpiralCapacitanceError(f"{self.source}: no family of "
                                     f"{family_of(spiral).label()} is solved")

    def capacitance(self, spiral):
        """Capacitance of a spiral to the substrate by the fit of its family, F."""
        entry = self.family_entry(spiral)
        openings = [point["d_um"] for point in entry["point"]]
        low, high = min(openings), max(openings)
        if not low * (1 - MATCH) <= spiral.inner_um <= high * (1 + MATCH):
            raise SpiralCapacitanceError(f"{self.source}: d {spiral.inner_um:g} um lies outside "
                                         f"the solved range {low:g} to {high:g} um of "
                                         f"{family_of(spiral).label()}")
        return float(np.polyval(entry["fit"], spiral.inner_um))

    def solved_range(self, spiral):
        openings = [point["d_um"] for point in self.family_entry(spiral)["point"]]
        return min(openings), max(openings)

    def drawn(self, name):
        for entry in self.data["drawn"]:
            if entry["name"] == name:
                return entry
        raise SpiralCapacitanceError(f"{self.source}: no drawn spiral {name}")


def _close(first, second):
    return abs(first - second) <= MATCH * max(abs(first), abs(second), 1.0)


POINT_KEYS = ("d_um", "capacitance_f", "edge_count_f", "area_f", "metal_um2", "panels", "depth",
              "asymmetry")
DRAWN_KEYS = ("name", "d_um", "capacitance_f", "edge_count_f", "area_f", "metal_um2", "panels",
              "depth", "asymmetry", "miss", "refined_f", "refined_panels", "refined_depth",
              "change", "bound_f", "turns_f")
INTEGRAL_KEYS = ("panels", "depth", "refined_panels", "refined_depth")
POSITIVE_KEYS = ("d_um", "capacitance_f", "edge_count_f", "area_f", "metal_um2", "refined_f",
                 "bound_f", "turns_f")


def _entries(data, key, where):
    entries = data.get(key)
    if not isinstance(entries, list) or not entries or not all(
            isinstance(entry, dict) for entry in entries):
        raise SpiralCapacitanceError(f"{where}: no [[{key}]] entries")
    return entries


def _values(entry, keys, where):
    for key in keys:
        value = _number(entry, key, where, integral=key in INTEGRAL_KEYS)
        if key in POSITIVE_KEYS and not value > 0:
            raise SpiralCapacitanceError(f"{where}: {key} must be greater than 0, got {value!r}")
    if not isinstance(entry.get("solids"), str):
        raise SpiralCapacitanceError(f"{where}: solids must be a sha256")


def load(path):
    """The committed file, with every key that the tool reads present and readable."""
    data = load_toml(path, SpiralCapacitanceError)
    where = str(path)
    if data.get("generator") != GENERATOR:
        raise SpiralCapacitanceError(f"{where}: not written by {GENERATOR}")
    for section in ("stack", "mesh"):
        if not isinstance(data.get(section), dict):
            raise SpiralCapacitanceError(f"{where}: no [{section}] section")
    for number, entry in enumerate(_entries(data, "family", where), 1):
        label = f"{where}: family {number}"
        for key in ("w_um", "s_um", "worst"):
            _number(entry, key, label)
        _number(entry, "turns", label, integral=True)
        coefficients = entry.get("fit")
        if not isinstance(coefficients, list) or len(coefficients) != 3 or not all(
                isinstance(value, float) and math.isfinite(value) for value in coefficients):
            raise SpiralCapacitanceError(f"{label}: fit must be three numbers")
        points = entry.get("point")
        if not isinstance(points, list) or len(points) != POINTS or not all(
                isinstance(point, dict) for point in points):
            raise SpiralCapacitanceError(f"{label}: needs {POINTS} [[family.point]] entries")
        for point in points:
            _values(point, POINT_KEYS, f"{label} point")
    for entry in _entries(data, "drawn", where):
        if not isinstance(entry.get("name"), str):
            raise SpiralCapacitanceError(f"{where}: a [[drawn]] entry has no name")
        label = f"{where}: drawn {entry['name']}"
        _values(entry, DRAWN_KEYS[1:], label)
        for key in ("w_um", "s_um"):
            _number(entry, key, label)
        _number(entry, "turns", label, integral=True)
    return Table(where, data)


def stale(table, stack, mesh, families, drawn):
    """Every way in which the committed file does not belong to this stack, these mesh
    counts, these families and these drawn spirals, as lines; none when it does."""
    data = table.data
    found = []
    if data["stack"].get("sha256") != stack.digest:
        found.append(f"it was solved on another stack (sha256 {data['stack'].get('sha256')}, "
                     f"the kit's {stack.digest})")
    try:
        values = stack_values(stack)
    except (StackError, capacitance.CapacitanceError) as error:
        raise SpiralCapacitanceError(str(error)) from None
    held = {key: data["stack"].get(key) for key in values}
    if held != values:
        found.append(f"it merged the stack otherwise ({held}, now {values})")
    if data["mesh"] != mesh_settings(mesh):
        found.append(f"it was solved with other mesh settings ({data['mesh']}, now "
                     f"{mesh_settings(mesh)})")
    held = [Family(entry["w_um"], entry["s_um"], entry["turns"]) for entry in data["family"]]
    if held != list(families):
        found.append(f"it holds the families {[family.label() for family in held]}, the design "
                     f"lists {[family.label() for family in families]}")
    for entry in data["family"]:
        family = Family(entry["w_um"], entry["s_um"], entry["turns"])
        if family not in families:
            continue
        openings = family.openings()
        points = entry["point"]
        if not all(_close(point["d_um"], inner) for point, inner in zip(points, openings)):
            found.append(f"{family.label()}: solved at other openings than {openings}")
            continue
        for point in points:
            if point["solids"] != fingerprint(family.spiral(point["d_um"]), stack, mesh):
                found.append(f"{family.label()}, d {point['d_um']:g} um: the solids of the "
                             f"solve differ from those that hootir meshes now")
        openings = [point["d_um"] for point in points]
        values = [point["capacitance_f"] for point in points]
        coefficients, worst = fit(openings, values)
        if not np.allclose(np.polyval(entry["fit"], openings), np.polyval(coefficients, openings),
                           rtol=MATCH, atol=0.0):
            found.append(f"{family.label()}: its fit does not follow from its points")
        if worst > FIT_LIMIT:
            found.append(f"{family.label()}: the fit misses its own points by up to "
                         f"{worst:.2%}, beyond {FIT_LIMIT:.0%}")
    names = [entry["name"] for entry in data["drawn"]]
    if sorted(names) != sorted(drawn):
        found.append(f"it holds the drawn spirals {names}, the sizes draw {sorted(drawn)}")
    for entry in data["drawn"]:
        spiral = drawn.get(entry["name"])
        if spiral is None:
            continue
        held = (entry["w_um"], entry["s_um"], entry["d_um"], entry["turns"])
        wanted = (spiral.width_um, spiral.space_um, spiral.inner_um, spiral.turns)
        if not all(_close(a, b) for a, b in zip(held, wanted)):
            found.append(f"drawn spiral {entry['name']}: solved as w, s, d, turns {held}, "
                         f"the sizes draw {wanted}")
        elif entry["solids"] != fingerprint(spiral, stack, mesh):
            found.append(f"drawn spiral {entry['name']}: the solids of the solve differ from "
                         f"those that hootir meshes now")
        family = next((item for item in data["family"] if item["turns"] == entry["turns"]
                       and _close(item["w_um"], entry["w_um"])
                       and _close(item["s_um"], entry["s_um"])), None)
        if family is None:
            found.append(f"drawn spiral {entry['name']}: no family of it is solved")
        elif abs(miss(family["fit"], entry["d_um"], entry["capacitance_f"])) > FIT_LIMIT:
            found.append(f"drawn spiral {entry['name']}: the fit lies "
                         f"{miss(family['fit'], entry['d_um'], entry['capacitance_f']):+.2%} "
                         f"from its own solve, beyond {FIT_LIMIT:.0%}")
        change = entry["refined_f"] / entry["capacitance_f"] - 1
        if abs(change) > REFINEMENT_LIMIT:
            found.append(f"drawn spiral {entry['name']}: doubling every mesh count moves it by "
                         f"{change:+.2%}, beyond {REFINEMENT_LIMIT:.0%}")
    return found
