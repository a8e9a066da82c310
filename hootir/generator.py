import ast
import math
import os
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from hootir import inductor, notch, stack
from hootir.notch import NO_OFFSET, offset_point
from hootir.tables import TableError

KIT = Path("ihp-sg13g2")
KIT_MODELS = KIT / "libs.tech" / "ngspice" / "models"
KIT_R3 = KIT / "libs.tech" / "verilog-a" / "r3_cmc" / "r3_cmc.va"
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
KINDS = ("fixed", "cgm", "ptat")
STRIP = "topmetal2"
REFERENCE = "tt"

# SOLVER LIMITS
SCAN_A = tuple(np.geomspace(1e-9, 1e-3, 61))  # currents searched for a bracket
ROOT_STEPS = 60
ROOT_TOLERANCE_A = 1e-13
DIODE_START_V = 0.6
DIODE_STEPS = 30
DIODE_TOLERANCE_V = 1e-7
MIRROR_TOLERANCE = 1e-9  # relative, on the current that Mc copies into Ma
MIRROR_STEPS = 60
MIRROR_SPAN = (0.2, 5.0)  # of that current, times the current of Mb
MIRROR_LEAST_V = 0.05  # of drain voltage on Mc, the lowest Vds of the tables above 0
PTAT_GM_ID_MIN = 20.0  # 1/V, of Ma at tt
KEPT = ("vgs", "vds", "vsb", "gm_id", "id_w")  # of Ma and Mb at the solution
CELL_DEVICES = ("ma", "mb", "mc", "md")


class GeneratorError(Exception):
    """A kit file, corner or size that cannot be read, or a generator cell with no solution."""


# KIT NETLISTS

ARITHMETIC = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Compare, ast.Name, ast.Load,
              ast.Constant, ast.Add, ast.Sub, ast.Mult, ast.Div, ast.Pow, ast.USub, ast.UAdd,
              ast.Gt, ast.Lt, ast.GtE, ast.LtE)
EXPRESSION = re.compile(r"[\w.+\-*/()<>=]+")
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\S+)")
R3_DEFAULT = re.compile(r"`[MI]P[RI]\w*\(\s*(\w+)\s*,\s*([-+0-9.eE]+)\s*,")


def evaluate(text, names, where):
    """Value of a parameter expression of the kit's netlists."""
    try:
        if not EXPRESSION.fullmatch(text):
            raise ValueError("stray characters")
        tree = ast.parse(text, mode="eval")
        for node in ast.walk(tree):
            if not isinstance(node, ARITHMETIC) or (
                    isinstance(node, ast.Constant) and type(node.value) not in (int, float)):
                raise ValueError("not arithmetic")
        result = float(eval(compile(tree, where, "eval"), {"__builtins__": {}}, dict(names)))
    except (NameError, SyntaxError, ValueError, ZeroDivisionError, OverflowError) as error:
        raise GeneratorError(f"{where}: cannot read {text!r} ({error})") from None
    if not math.isfinite(result):
        raise GeneratorError(f"{where}: {text!r} is not finite")
    return result


def _text(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise GeneratorError(f"{path}: cannot be read ({error})") from None


def _statements(path):
    """(first line number, text) of each statement of a netlist, in lower case, comments
    dropped and continuation lines joined."""
    statements = []
    for number, line in enumerate(_text(path).splitlines(), 1):
        line = line.split(";", 1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise GeneratorError(f"{path}:{number}: a continuation with no line before it")
            statements[-1][1] += " " + line[1:]
        else:
            statements.append([number, line])
    return statements


def _assignments(text, where):
    if ASSIGNMENT.sub("", text).strip():
        raise GeneratorError(f"{where}: cannot read {text.strip()!r}")
    return ASSIGNMENT.findall(text)


def read_corner_library(path):
    """Parameters of each section of cornerRES.lib."""
    sections, name = {}, None
    for number, text in _statements(path):
        where, words = f"{path}:{number}", text.split()
        if words[0] == ".lib" and len(words) == 2 and name is None and words[1] not in sections:
            name, sections[words[1]] = words[1], {}
        elif words[0] == ".endl" and name is not None and words[1:] in ([], [name]):
            name = None
        elif words[0] == ".param" and name is not None:
            for key, expression in _assignments(text[len(".param"):], where):
                sections[name][key] = evaluate(expression, sections[name], where)
        elif words[0] != ".include" or name is None or len(words) != 2:
            raise GeneratorError(f"{where}: cannot read {text!r}")
    if name is not None:
        raise GeneratorError(f"{path}: section {name} is not closed")
    return sections


def read_resistor_library(path):
    """The r3_cmc device of each subckt of resistors_mod.lib that holds one: the subckt's
    parameters in order, and the device's own and those of its model card."""
    devices, name, cards, instances = {}, None, {}, []
    for number, text in _statements(path):
        where, words = f"{path}:{number}", text.split()
        if words[0] == ".subckt" and len(words) > 1 and name is None:
            name, parameters, cards, instances = words[1], [], {}, []
        elif name is None:
            raise GeneratorError(f"{where}: cannot read {text!r}")
        elif words[0] == ".ends":
            for place, nodes, rest in instances:
                model = next((word for word in nodes[1:] if word in cards), None)
                if model and cards[model][0] == "r3_cmc":
                    devices[name] = {"where": place, "parameters": parameters,
                                     "card": cards[model][1],
                                     "instance": dict(_assignments(" ".join(rest), place))}
            name = None
        elif words[0] == ".param":
            parameters.extend(_assignments(" ".join(words[1:]), where))
        elif words[0] == ".model" and len(words) > 2:
            cards[words[1]] = (words[2], dict(_assignments(" ".join(words[3:]), where)))
        elif words[0].startswith("."):
            raise GeneratorError(f"{where}: cannot read {text!r}")
        else:
            nodes = [word for word in words if "=" not in word]
            instances.append((where, nodes, words[len(nodes):]))
    if name is not None:
        raise GeneratorError(f"{path}: subckt {name} is not closed")
    return devices


# RESISTORS

class Resistors:
    """The kit's r3_cmc resistors at its resistor corners, and a TopMetal2 strip."""

    def __init__(self, models=None, r3=None, itf=None):
        root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
        models = Path(models or root / KIT_MODELS)
        self.corner_library = models / "cornerRES.lib"
        self.sections = read_corner_library(self.corner_library)
        self.devices = read_resistor_library(models / "resistors_mod.lib")
        r3 = r3 or root / KIT_R3
        self.defaults = {name.lower(): float(value)
                         for name, value in R3_DEFAULT.findall(_text(r3))}
        if not self.defaults:
            raise GeneratorError(f"{r3}: no r3_cmc parameter defaults found")
        self.itf = Path(itf or stack.kit_itf(root))
        self._sheet = None

    def section(self, res):
        name = f"res_{res}"
        if name not in self.sections:
            raise GeneratorError(f"{self.corner_library}: no section {name} "
                                 f"(has {', '.join(self.sections)})")
        return self.sections[name]

    def resistance(self, kind, w_um, l_um, corner, local=None):
        """R of one straight resistor (b = 0) at a corner, ohm.

        local moves the sheet resistance (relative, key rsh) and the effective width and
        length (um, keys w_um and l_um) as the r3_cmc model's local mismatch does."""
        local = dict(local or {})
        unknown = sorted(set(local) - {"rsh", "w_um", "l_um"})
        if unknown:
            raise GeneratorError(f"no local mismatch {', '.join(unknown)} of a resistor")
        if kind == STRIP:
            if local:
                raise GeneratorError("the TopMetal2 strip has no local mismatch in the kit")
            return self.strip(w_um, l_um, corner.temp)
        if kind not in self.devices:
            raise GeneratorError(f"the kit has no resistor {kind!r} (it has "
                                 f"{', '.join(sorted(self.devices))} and {STRIP})")
        device, where = self.devices[kind], self.devices[kind]["where"]
        names = dict(self.section(corner.res), w=w_um * 1e-6, l=l_um * 1e-6, b=0.0)
        for name, expression in device["parameters"]:
            if name not in ("w", "l", "b"):
                names[name] = evaluate(expression, names, where)
        given = dict(self.defaults)
        for values in (device["card"], device["instance"]):
            given.update({key: evaluate(text, names, where) for key, text in values.items()})

        def p(name):
            if name not in given:
                raise GeneratorError(f"{where}: r3_cmc parameter {name} has no value")
            return given[name]

        if p("sw_et"):
            raise GeneratorError(f"{where}: self-heating is on, which this model leaves out")
        # The r3_cmc equations at zero bias, with the simulator's scale at 1. The depletion
        # factor of r0 cancels there, and at a few tenths of a volt it moves R by under 1e-6.
        w, l = p("w") * 1e6, p("l") * 1e6
        contacts = [c for c in (p("c1"), p("c2")) if c > 0]
        weff = (w + p("xw") + p("nwxw") / w + p("fdxwinf") * (1 - math.exp(-w / p("fdrw")))
                + local.get("w_um", 0.0))
        leff = l + 0.5 * len(contacts) * (p("xl") + p("xlw") / w) + local.get("l_um", 0.0)
        dt = corner.temp + p("trise") - p("tnom")
        tc1, tc2 = (p(f"tc{n}") + p(f"tc{n}w") / weff + 0.5 * len(contacts)
                    * (p(f"tc{n}l") + p(f"tc{n}wl") / weff) / leff for n in (1, 2))
        body = (p("rsh") * (1 + local.get("rsh", 0.0)) * leff / weff
                * (1 + dt * (tc1 + dt * tc2)))
        ends = (p("rc") + p("rcw") / w) * sum(1 / c for c in contacts) if p("rc") > 0 else 0.0
        ends *= 1 + dt * (p("tc1rc") + dt * p("tc2rc"))
        return (body + ends) / p("m")

    def strip(self, w_um, l_um, temp_c):
        # The ITF is the typical stack only, so the strip follows temperature but no corner
        if self._sheet is None:
            try:
                self._sheet = getattr(stack.read_itf(self.itf).conductor("TopMetal2"), "rpsq", None)
            except stack.StackError as error:
                raise GeneratorError(str(error)) from None
            if self._sheet is None:
                raise GeneratorError(f"{self.itf}: TopMetal2 has no RPSQ")
        delta = temp_c - inductor.REFERENCE_C
        return self._sheet * l_um / w_um * (1 + inductor.TOPMETAL2_TC1 * delta)


# CORNERS

Corner = notch.Corner


def read_corners(path):
    """The corners of the specification, with their resistor corner."""
    try:
        return notch.read_corners(path)
    except notch.NotchError as error:
        raise GeneratorError(str(error)) from None


# SIZES

@dataclass(frozen=True)
class Sizes:
    kind: str  # fixed, cgm or ptat
    l_um: float = 1.0  # of Ma and Mb
    wa_um: float = 0.0
    k: float = 0.0  # width of Mb over that of Ma
    resistor: str = ""  # a resistor subckt of the kit, or topmetal2
    r_w_um: float = 0.0
    r_l_um: float = 0.0
    reference_a: float = 0.0  # the fixed law's current
    p_w_um: float = 0.0  # each of the PMOS mirror Mc and Md
    p_l_um: float = 0.0


# The resistors set 25 uA at tt (12.5 uA in the PTAT cell), so that a PMOS leg of a third
# (two thirds) of Md gives a unit of the setting mirror in whole 2 um fingers. A TopMetal2
# strip of the spiral's width and 2 mm long is 2.2 ohm, so only a pair matched within about
# 0.1 % in width sets a current of tens of uA with it.
MIRROR = {"p_w_um": 12.0, "p_l_um": 2.0}
DEFAULTS = {
    "fixed": Sizes("fixed", reference_a=25e-6),
    "ptat": Sizes("ptat", 1.0, 80.0, 8.0, "rppd", 2.0, 45.16, **MIRROR),
    "cgm_rppd": Sizes("cgm", 1.0, 2.0, 4.0, "rppd", 1.0, 20.16, **MIRROR),
    "cgm_rhigh": Sizes("cgm", 1.0, 2.0, 4.0, "rhigh", 1.0, 3.44, **MIRROR),
    "cgm_topmetal2": Sizes("cgm", 1.0, 20.0, 1.001, STRIP, 10.0, 2000.0, **MIRROR),
}


def check_sizes(sizes):
    if sizes.kind not in KINDS:
        raise GeneratorError(f"kind must be one of {', '.join(KINDS)}, got {sizes.kind!r}")
    names = (("reference_a",) if sizes.kind == "fixed"
             else ("l_um", "wa_um", "r_w_um", "r_l_um", "p_w_um", "p_l_um"))
    for name in names:
        value = getattr(sizes, name)
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise GeneratorError(f"{sizes.kind}: {name} must be a number greater than 0, "
                                 f"got {value!r}")
    if sizes.kind != "fixed" and not (math.isfinite(sizes.k) and sizes.k > 1):
        raise GeneratorError(f"{sizes.kind}: k must be greater than 1, got {sizes.k!r}")


# BETA MULTIPLIER

@dataclass(frozen=True)
class Point:
    current_a: float
    ratio: float
    r_ohm: float = None
    ma: dict = None  # KEPT of the operating point
    mb: dict = None
    steps: int = 0


def diode(table, model, l_um, w_um, current_a, what, offset=NO_OFFSET):
    """A diode-connected device at a current, with Vds equal to Vgs."""
    vgs = DIODE_START_V
    for _ in range(DIODE_STEPS):
        point = at_current(table, model, l_um, vgs, 0.0, current_a, w_um, offset)
        if abs(point["vgs"] - vgs) <= DIODE_TOLERANCE_V:
            return point
        vgs = point["vgs"]
    raise GeneratorError(f"{table.path}: Vgs of {what} at {current_a:.4g} A is not settled "
                         f"within {DIODE_STEPS} steps")


def at_current(table, model, l_um, vds, vsb, current_a, w_um, offset):
    """A device at a current, with an offset of its local mismatch."""
    point = table.point(model, l_um, vds, vsb, id_w=current_a / (1 + offset.beta) / w_um,
                        w_um=w_um)
    return offset_point(point, offset)


def at_gate(table, model, l_um, vds, vsb, vgs, w_um, offset=NO_OFFSET):
    """A device at a gate voltage, with an offset of its local mismatch."""
    return offset_point(table.point(model, l_um, vds, vsb, vgs=vgs - offset.dvth_v, w_um=w_um),
                        offset)


def balance(table, sizes, r_ohm, current_a, vdd, offsets=None):
    """Vgs(Ma) - Vgs(Mb) - I R at the current I of Mb, V; the cell's current is its root.

    The PMOS mirror is the drawn one: Md is the diode over Mb, so the drain of Mb sits at
    vdd less Vsg of Md, and Mc copies the current of Md into Ma at the drain voltage of Ma.
    offsets gives the local mismatch of ma, mb, mc and md by name.
    """
    offsets = offsets or {}
    unknown = sorted(set(offsets) - set(CELL_DEVICES))
    if unknown:
        raise GeneratorError(f"the cell has no device {', '.join(unknown)} (it has "
                             f"{', '.join(CELL_DEVICES)})")
    md = diode(table, PMOS, sizes.p_l_um, sizes.p_w_um, current_a, "Md",
                offsets.get("md", NO_OFFSET))

    def excess(current):
        # What Mc gives at the drain voltage that Ma sets for a current, less that current.
        # With Ma's gate near vdd, Mc has no drain voltage left and gives nothing.
        ma = diode(table, NMOS, sizes.l_um, sizes.wa_um, current, "Ma",
                    offsets.get("ma", NO_OFFSET))
        if vdd - ma["vgs"] < MIRROR_LEAST_V:
            return -current
        return at_gate(table, PMOS, sizes.p_l_um, vdd - ma["vgs"], 0.0, md["vgs"],
                       sizes.p_w_um, offsets.get("mc", NO_OFFSET))["id"] - current

    low, high = current_a * MIRROR_SPAN[0], current_a * MIRROR_SPAN[1]
    if not excess(low) > 0 > excess(high):
        # Mc has left saturation, which ends the cell's range like the tables' edge
        raise TableError(f"Mc does not copy {current_a:.4g} A within a factor of "
                         f"{MIRROR_SPAN[1]:g}")
    current_a_side, result = brentq(excess, low, high, rtol=MIRROR_TOLERANCE,
                                    maxiter=MIRROR_STEPS, full_output=True, disp=False)
    if not result.converged:
        raise GeneratorError(f"{table.path}: the current that Mc copies of {current_a:.4g} A "
                             f"is not settled within {MIRROR_STEPS} steps")
    ma = diode(table, NMOS, sizes.l_um, sizes.wa_um, current_a_side, "Ma",
                offsets.get("ma", NO_OFFSET))
    drop = current_a * r_ohm
    drain = vdd - md["vgs"] - drop
    if drain <= 0:
        raise TableError(f"Mb has no drain voltage left at {current_a:.4g} A")
    wb = sizes.k * sizes.wa_um
    mb = at_current(table, NMOS, sizes.l_um, drain, drop, current_a, wb,
                     offsets.get("mb", NO_OFFSET))
    return ma["vgs"] - mb["vgs"] - drop, ma, mb


def solve_cell(table, sizes, r_ohm, vdd, offsets=None):
    """The cell's current, with the local mismatch of its devices where offsets gives it."""
    scanned = []
    for current in SCAN_A:
        try:
            value = balance(table, sizes, r_ohm, current, vdd, offsets)[0]
        except TableError:
            # Currents outside the tables bound the scan at either end
            if scanned:
                break
            continue
        if scanned and scanned[-1][1] > 0 >= value:
            low = scanned[-1][0]
            try:
                root, result = brentq(lambda i: balance(table, sizes, r_ohm, i, vdd, offsets)[0],
                                      low, current, xtol=ROOT_TOLERANCE_A, maxiter=ROOT_STEPS,
                                      full_output=True, disp=False)
                _, ma, mb = balance(table, sizes, r_ohm, root, vdd, offsets)
            except TableError as error:
                raise GeneratorError(str(error)) from None
            if not result.converged:
                raise GeneratorError(f"{table.path}: the current between {low:.4g} and "
                                     f"{current:.4g} A is not found within {ROOT_STEPS} steps")
            ma, mb = ({name: float(point[name]) for name in KEPT} for point in (ma, mb))
            steps = len(scanned) + 1 + result.function_calls
            return Point(float(root), math.nan, r_ohm, ma, mb, steps)
        scanned.append((current, value))
    if not scanned:
        raise GeneratorError(f"{table.path}: no current of the scan lies inside the tables")
    values = [value * 1e3 for _, value in scanned]
    raise GeneratorError(f"{table.path}: no current from {scanned[0][0]:.4g} to "
                         f"{scanned[-1][0]:.4g} A balances the cell at R = {r_ohm:.4g} ohm; "
                         f"Vgs(Ma) - Vgs(Mb) - I R runs from {values[0]:+.4g} to "
                         f"{values[-1]:+.4g} mV")


# LAWS

def _table(device_tables, corner):
    try:
        table = device_tables.corner(corner.name)
    except TableError as error:
        raise GeneratorError(str(error)) from None
    temp, process = table.meta.get("temp"), table.meta.get("process")
    if temp != corner.temp or process != corner.process:
        raise GeneratorError(f"{table.path}: holds {process} at {temp} C, where corner "
                             f"{corner.name} is {corner.process} at {corner.temp:g} C")
    return table


def law(device_tables, corners, sizes, resistors=None):
    """Output current of a generator at each corner, A, and its ratio to that at tt."""
    check_sizes(sizes)
    names = [corner.name for corner in corners]
    if REFERENCE not in names:
        raise GeneratorError(f"the corners ({', '.join(names)}) hold no {REFERENCE}")
    if sizes.kind == "fixed":
        # A copy of an outside reference; the mirror's error is counted elsewhere
        return {name: Point(sizes.reference_a, 1.0) for name in names}
    resistors = resistors or Resistors()
    points = {}
    for corner in corners:
        r_ohm = resistors.resistance(sizes.resistor, sizes.r_w_um, sizes.r_l_um, corner)
        points[corner.name] = solve_cell(_table(device_tables, corner), sizes, r_ohm, corner.vdd)
    reference = points[REFERENCE]
    # With the bulk of Mb at ground, weak inversion gives I R = kT/q ln K with no slope factor
    if sizes.kind == "ptat" and reference.ma["gm_id"] < PTAT_GM_ID_MIN:
        raise GeneratorError(f"ptat: Ma runs at gm/ID {reference.ma['gm_id']:.4g} /V at tt, "
                             f"short of the {PTAT_GM_ID_MIN:g} /V of weak inversion")
    return {name: replace(point, ratio=point.current_a / reference.current_a)
            for name, point in points.items()}

