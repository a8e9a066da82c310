import copy
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq, minimize_scalar

from hootir import inductor
from hootir.network import device_matrices
from hootir.spiral_capacitance import SpiralCapacitanceError
from hootir.tables import CAPACITANCES, TERMINALS, TableError, load_toml

# KIT VALUES
# cap_cmim as the kit's capacitor library states it: the area term follows the cap corner,
# the perimeter term and the series resistance do not
MIM_AREA_F_UM2 = {"typ": 1.5e-15, "wcs": 1.1 * 1.5e-15, "bcs": 0.9 * 1.5e-15}
MIM_PERIMETER_F_UM = 40e-18
MIM_SERIES_OHM = 0.055
MIM_SIDE_MAX_UM = 30.0  # the kit's largest cap_cmim side
MIM_TC = (3.6e-6, 2e-9)
MIM_TNOM = 27.0

# CASES
Q_CASES = (7.0, 10.0, 14.0)
Q_UPPER = 14.0  # also run with the spiral at the coldest corner's temperature
DRAINS = ("vdd", "x")  # where the drain of Mn goes: the supply, or node X

# SOLVER LIMITS
NULL_WINDOW_HZ = (3.0e9, 7.0e9)  # reaches the null of the least current scanned
POLE_TOP_HZ = 8.0e9
GRID_POINTS = 101
NULL_STEPS = 60  # evaluations of the bounded refinement
NULL_TOLERANCE_HZ = 1e3
IF_SPAN_A = (0.02e-3, 3.0e-3)
IF_SCAN_POINTS = 61  # log-spaced over the span
IF_STEPS = 50
IF_TOLERANCE_A = 1e-10
SLOPE_STEP = 0.01  # relative step of If for the slope
BIAS_STEP_V = 0.005  # source voltage of Mn, on which its operating points are resampled
BIAS_STEPS = 60


class NotchError(Exception):
    """A notch that cannot be solved: a missing input, a loss no current cancels, no root."""


# CORNERS

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str
    res: str


def read_corners(path):
    """The corners of the specification, in its order."""
    path = Path(path)
    entries = load_toml(path, NotchError).get("corner")
    if not isinstance(entries, list) or not entries:
        raise NotchError(f"{path}: no [[corner]] entries")
    corners = []
    for entry in entries:
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]),
                            float(entry["temp"]), str(entry["cap"]), entry.get("res"))
        except (KeyError, TypeError, ValueError) as error:
            raise NotchError(f"{path}: a corner lacks a readable {error}") from None
        if corner.cap not in MIM_AREA_F_UM2:
            raise NotchError(f"{path}: corner {corner.name}: cap {corner.cap!r} is not one of "
                             f"{', '.join(MIM_AREA_F_UM2)}")
        if not 0.5 <= corner.vdd <= 1.32:
            raise NotchError(f"{path}: corner {corner.name}: vdd {corner.vdd:g} V is outside the tables")
        if not isinstance(corner.res, str) or not corner.res:
            raise NotchError(f"{path}: corner {corner.name} names no resistor corner (res)")
        corners.append(corner)
    return corners


# PASSIVES

def mim_capacitance(w_um, l_um, corner):
    """C of one cap_cmim at a corner, F."""
    area = MIM_AREA_F_UM2[corner.cap] * w_um * l_um
    perimeter = MIM_PERIMETER_F_UM * 2 * (w_um + l_um)
    delta = corner.temp - MIM_TNOM
    return (area + perimeter) * (1 + MIM_TC[0] * delta + MIM_TC[1] * delta ** 2)


@dataclass(frozen=True)
class Spiral:
    l_h: float
    r_ohm: float
    c_end_f: float  # substrate capacitance at each end


def spiral_at(lf, q, temp_c, capacitances, lead_h=0.0):
    """Lf from its drawn geometry, with the loss of Q at 27 C taken to temp_c and the
    substrate capacitance of the committed field solves (capacitances)."""
    shape = inductor.Spiral(lf["w_um"], lf["s_um"], lf["d_um"], lf["turns"])
    l_h = inductor.inductance(shape) + lead_h
    r_ohm = inductor.resistance_at(inductor.series_resistance(l_h, q), temp_c)
    try:
        c_f = capacitances.capacitance(shape)
    except SpiralCapacitanceError as error:
        raise NotchError(str(error)) from None
    return Spiral(l_h, r_ohm, c_f / 2)


# THE PAPER'S MODEL

def paper_model(l_h, r_ohm, rg_ohm, cgs_f, cf_f, gm_s, cu_f):
    """Eqs. (2) to (6): image and wanted frequency, and the net real part of Eq. (2) at the image.

    The wanted frequency is the pole of Eq. (3), (1 / 2 pi) sqrt((1/Cu + 1/Ceq) / Lf).
    """
    ceq = 1 / (1 / cgs_f + 1 / cf_f)
    w_image = 1 / math.sqrt(l_h * ceq)
    w_wanted = math.sqrt((1 / cu_f + 1 / ceq) / l_h)
    negative = gm_s / (w_image ** 2 * cgs_f * cf_f)
    return {"ceq_f": ceq, "f_image_hz": w_image / (2 * math.pi),
            "f_wanted_hz": w_wanted / (2 * math.pi), "r_negative_ohm": negative,
            "r_net_ohm": r_ohm + rg_ohm - negative}


def paper_z1(f_hz, l_h, r_ohm, rg_ohm, cgs_f, cf_f, gm_s):
    """Eq. (2), the impedance of the branch."""
    w = 2 * math.pi * np.asarray(f_hz, dtype=float)
    return (1j * w * l_h + (1 / cgs_f + 1 / cf_f) / (1j * w)
            - gm_s / (w ** 2 * cgs_f * cf_f) + r_ohm + rg_ohm)


def paper_zin(f_hz, l_h, ceq_f, cu_f):
    """Eq. (3), the lossless input impedance with Cu at node X."""
    s = 2j * math.pi * np.asarray(f_hz, dtype=float)
    return (s ** 2 * l_h * ceq_f + 1) / (s * (s ** 2 * cu_f * l_h * ceq_f + cu_f + ceq_f))


# DEVICES

@dataclass(frozen=True)
class Offset:
    """A device's local mismatch as the model applies it: a threshold shift, and relative
    changes of its current factor and of its capacitances. A device with an offset carries
    (1 + beta) times the table's current at Vgs - dvth_v, with its conductances and noise,
    and (1 + cap) times the table's capacitances there."""
    dvth_v: float = 0.0
    beta: float = 0.0
    cap: float = 0.0


NO_OFFSET = Offset()


def offset_point(point, offset):
    """A table point of a device with an offset, the point read at the shifted Vgs."""
    if offset == NO_OFFSET:
        return point
    moved = dict(point)
    for name in ("id", "gm", "gmb", "gds", "sid"):
        moved[name] = point[name] * (1 + offset.beta)
    for name in CAPACITANCES:
        moved[name] = point[name] * (1 + offset.cap)
    moved["vgs"] = point["vgs"] + offset.dvth_v
    return moved


class OperatingPoints:
    """Operating points of the notch devices at the corners, from the tables."""

    def __init__(self, device_tables, sizes, corners):
        self.tables = device_tables
        self.sizes = sizes
        self.corners = {corner.name: corner for corner in corners}
        self.factor = 1.0  # width of Mn over the sizes' width
        self.offset = NO_OFFSET  # of Mn
        self._mn = {}
        self._bias = {}
        for corner in corners:
            table = device_tables.corner(corner.name)
            temp, process = table.meta.get("temp"), table.meta.get("process")
            if temp != corner.temp or process != corner.process:
                raise NotchError(f"{table.path}: holds {process} at {temp} C, where corner "
                                 f"{corner.name} is {corner.process} at {corner.temp:g} C")

    def scaled(self, mn_w_um):
        """The same points with Mn of another width. A lookup scales with width at one current
        density, so the resampled path of the sizes' Mn serves every width."""
        other = copy.copy(self)
        other.factor = mn_w_um / self.sizes["mn"]["w_um"]
        other._bias = {}
        return other

    def shifted(self, offset):
        """The same points with Mn carrying a local mismatch."""
        other = copy.copy(self)
        other.offset = offset
        other._mn = {}
        other._bias = {}
        return other

    def mn_path(self, name):
        """Operating points of Mn of the sizes' width against its source voltage, gate and
        drain at vdd."""
        if name not in self._mn:
            self._mn[name] = _MnPath(self.tables.corner(name), self.sizes["mn"],
                                     self.corners[name].vdd, self.offset)
        return self._mn[name]

    def span_a(self, name):
        low, high = self.mn_path(name).span_a
        return low * self.factor, high * self.factor

    def bias(self, name, if_a):
        """Mn, Mt and Mr at a tail current If, and the reference current that gives it."""
        key = (name, float(if_a))
        if key not in self._bias:
            mn = _scale(self.mn_path(name).at(key[1] / self.factor), self.factor)
            mn["id"] = key[1]
            table = self.tables.corner(name)
            mt, mr = self.sizes["mt"], self.sizes["mr"]
            tail = table.point(mt["model"], mt["l_um"], mn["vs"], 0.0, id_w=key[1] / mt["w_um"],
                               w_um=mt["w_um"])
            mirror = table.point(mr["model"], mr["l_um"], tail["vgs"], 0.0, vgs=tail["vgs"],
                                 w_um=mr["w_um"])
            self._bias[key] = {"mn": mn, "mt": tail, "mr": mirror, "iref_a": mirror["id"]}
        return self._bias[key]


def _scale(point, factor):
    """A point of a device factor times as wide at the same current density."""
    if factor == 1.0:
        return dict(point)
    scaled = {}
    for name, value in point.items():
        if name == "rg":
            scaled[name] = value / factor
        elif name in ("id", "gm", "gmb", "gds", "sid", "sig", "w_um") or name in CAPACITANCES:
            scaled[name] = value * factor
        else:
            scaled[name] = value
    return scaled


class _MnPath:
    def __init__(self, table, mn, vdd, offset=NO_OFFSET):
        # The gate and drain sit at vdd; the table is read at Vgs less the offset's threshold
        top = min(float(table.axes["vsb"][-1]), vdd - offset.dvth_v - float(table.axes["vgs"][0]))
        start = max(0.0, vdd - offset.dvth_v - float(table.axes["vgs"][-1]))
        count = int(math.floor((top - start) / BIAS_STEP_V + 1e-9)) + 1
        self.vs = np.linspace(start, start + (count - 1) * BIAS_STEP_V, count)
        points = [offset_point(table.point(mn["model"], mn["l_um"], vdd - vs, vs,
                                           vgs=vdd - vs - offset.dvth_v, w_um=mn["w_um"]), offset)
                  for vs in self.vs]
        values = {name: np.array([point[name] for point in points])
                  for name, value in points[0].items() if isinstance(value, float)}
        current = values["id"]
        if np.any(np.diff(current) >= 0) or np.any(current <= 0):
            raise NotchError(f"{table.path}: the current of Mn does not fall steadily with its "
                             "source voltage")
        self.log_id = PchipInterpolator(self.vs, np.log(current))
        self.splines = {name: PchipInterpolator(self.vs, array) for name, array in values.items()}
        self.span_a = (float(current[-1]), float(current[0]))

    def at(self, if_a):
        low, high = self.span_a
        if not low <= if_a <= high:
            raise TableError(f"If = {if_a * 1e3:.4g} mA puts the source of Mn outside the tables "
                             f"({low * 1e3:.4g} to {high * 1e3:.4g} mA)")
        target = math.log(if_a)
        vs, result = brentq(lambda v: float(self.log_id(v)) - target, self.vs[0], self.vs[-1],
                            xtol=1e-9, maxiter=BIAS_STEPS, full_output=True, disp=False)
        if not result.converged:
            raise NotchError(f"the source voltage of Mn at {if_a * 1e3:.4g} mA is not found in "
                             f"{BIAS_STEPS} steps")
        point = {name: float(spline(vs)) for name, spline in self.splines.items()}
        point["id"] = if_a
        point["vs"] = float(vs)
        return point



# BRANCH

PORT, GATE, INNER_GATE, SOURCE_NODE, MIRROR = range(5)


@dataclass(frozen=True)
class Branch:
    spiral: Spiral
    cf_f: float
    cf_series_ohm: float
    cn_f: float
    drain: str
    bias: dict


def _two(y, i, j, value):
    y[:, i, i] += value
    if j is not None:
        y[:, j, j] += value
        y[:, i, j] -= value
        y[:, j, i] -= value


def _four(y, point, nodes, w):
    conductance, capacitance = device_matrices(point)
    for i, row in enumerate(TERMINALS):
        for j, column in enumerate(TERMINALS):
            if nodes[row] is not None and nodes[column] is not None:
                y[:, nodes[row], nodes[column]] += conductance[i, j] + 1j * w * capacitance[i, j]


def branch_impedance(f_hz, branch, with_cn=False):
    """Impedance into the Lf end of the branch; with_cn adds Cn at that end (node X of notch).

    The gate resistance of Mn sits between the spiral and every capacitance of the device.
    """
    w = 2 * math.pi * np.atleast_1d(np.asarray(f_hz, dtype=float))
    y = np.zeros((len(w), 5, 5), dtype=complex)
    spiral = branch.spiral
    _two(y, PORT, GATE, 1 / (spiral.r_ohm + 1j * w * spiral.l_h))
    _two(y, PORT, None, 1j * w * spiral.c_end_f)
    _two(y, GATE, None, 1j * w * spiral.c_end_f)

    mn = branch.bias["mn"]
    _two(y, GATE, INNER_GATE, 1 / max(mn["rg"], 1e-6))
    drain = PORT if branch.drain == "x" else None
    _four(y, mn, {"d": drain, "g": INNER_GATE, "s": SOURCE_NODE, "b": None}, w)
    _two(y, SOURCE_NODE, None, 1 / (branch.cf_series_ohm + 1 / (1j * w * branch.cf_f)))
    _four(y, branch.bias["mt"], {"d": SOURCE_NODE, "g": MIRROR, "s": None, "b": None}, w)
    _four(y, branch.bias["mr"], {"d": MIRROR, "g": MIRROR, "s": None, "b": None}, w)
    if with_cn:
        _two(y, PORT, None, 1 / (MIM_SERIES_OHM + 1 / (1j * w * branch.cn_f)))

    excitation = np.zeros((len(w), 5, 1), dtype=complex)
    excitation[:, PORT] = 1
    return np.linalg.solve(y, excitation)[:, PORT, 0]


# SOLVERS

@dataclass(frozen=True)
class Extreme:
    f_hz: float
    z: complex
    steps: int


def extreme_impedance(z_of_f, window_hz, least=True, points=GRID_POINTS, steps=NULL_STEPS):
    """The least (or greatest) |Z| in a window: a grid, then a bounded refinement."""
    kind = "least" if least else "greatest"
    grid = np.linspace(window_hz[0], window_hz[1], points)
    magnitude = np.abs(np.asarray(z_of_f(grid)))
    if magnitude.shape != grid.shape or not np.all(np.isfinite(magnitude)):
        raise NotchError(f"the impedance from {window_hz[0] / 1e9:g} to {window_hz[1] / 1e9:g} GHz "
                         "is not finite everywhere")
    k = int(np.argmin(magnitude) if least else np.argmax(magnitude))
    if k in (0, points - 1):
        raise NotchError(f"the {kind} impedance from {window_hz[0] / 1e9:g} to "
                         f"{window_hz[1] / 1e9:g} GHz lies at an end ({grid[k] / 1e9:.4g} GHz)")
    sign = 1.0 if least else -1.0
    result = minimize_scalar(lambda f: sign * abs(z_of_f(np.array([f]))[0]),
                             bounds=(grid[k - 1], grid[k + 1]), method="bounded",
                             options={"xatol": NULL_TOLERANCE_HZ, "maxiter": steps})
    if not result.success:
        raise NotchError(f"the {kind} impedance is not settled within {steps} steps")
    f_hz = float(result.x)
    return Extreme(f_hz, complex(z_of_f(np.array([f_hz]))[0]), points + int(result.nfev))


def find_root(function, low, high, steps=IF_STEPS, tolerance=IF_TOLERANCE_A):
    """Root of function between low and high, and the steps it took."""
    at_low, at_high = function(low), function(high)
    if not (math.isfinite(at_low) and math.isfinite(at_high)) or at_low * at_high > 0:
        raise NotchError(f"no root between {low * 1e3:.4g} and {high * 1e3:.4g} mA: the net real "
                         f"part is {at_low:+.3f} and {at_high:+.3f} ohm")
    root, result = brentq(function, low, high, xtol=tolerance, maxiter=steps, full_output=True,
                          disp=False)
    if not result.converged:
        raise NotchError(f"no root between {low * 1e3:.4g} and {high * 1e3:.4g} mA within "
                         f"{steps} steps")
    return float(root), int(result.function_calls) + 2


def bracket_root(function, currents):
    """The first step of a rising list of currents over which function falls through zero."""
    values = []
    for current in currents:
        try:
            value = function(current)
        except TableError:
            # A current past the tables ends the range
            if values:
                break
            raise
        if values and values[-1][1] > 0 >= value:
            return values[-1][0], current, len(values) + 1
        values.append((current, value))
    low, high = values[0][0], values[-1][0]
    least = min(values, key=lambda item: item[1])
    if values[0][1] <= 0:
        raise NotchError(f"the loss is already overcancelled at {low * 1e3:.4g} mA, the least "
                         f"current in the tables' range ({values[0][1]:+.3f} ohm)")
    raise NotchError(f"no current from {low * 1e3:.4g} to {high * 1e3:.4g} mA cancels the loss: "
                     f"the net real part is at least {least[1]:+.3f} ohm (at {least[0] * 1e3:.4g} mA)")


# CASES

@dataclass(frozen=True)
class Case:
    corner: Corner
    q: float
    spiral_temp: float

    @property
    def label(self):
        cold = " cold" if self.spiral_temp != self.corner.temp else ""
        return f"{self.corner.name} Q {self.q:g}{cold}"


def cases(corners, q_values=Q_CASES):
    """Each corner at each Q with the spiral at the corner's temperature, and the upper Q with
    the spiral at the coldest corner's temperature where that differs."""
    coldest = min(corner.temp for corner in corners)
    found = []
    for corner in corners:
        found += [Case(corner, float(q), corner.temp) for q in q_values]
        if corner.temp != coldest:
            found.append(Case(corner, Q_UPPER, coldest))
    return found


MODELS = ("paper",) + DRAINS


@dataclass(frozen=True)
class Solution:
    case: Case
    model: str
    if_c_a: float
    iref_a: float
    f_image_hz: float
    f_wanted_hz: float
    slope_ohm_a: float
    if_nominal_a: float
    r_nominal_ohm: float
    z_nominal: complex
    steps: dict


class Notch:
    """The notch branch of a sizes file at the corners of the specification."""

    def __init__(self, device_tables, sizes, corners, capacitances, lead_h=0.0):
        if not (math.isfinite(lead_h) and lead_h >= 0):
            raise NotchError(f"the outside leads must be a finite inductance of 0 or more, "
                             f"got {lead_h!r} H")
        self.sizes = sizes
        self.points = OperatingPoints(device_tables, sizes, corners)
        self.lead_h = lead_h
        self.capacitances = capacitances
        self._spirals = {}

    def spiral(self, case):
        key = (case.q, case.spiral_temp)
        if key not in self._spirals:
            self._spirals[key] = spiral_at(self.sizes["lf"], case.q, case.spiral_temp,
                                           self.capacitances, self.lead_h)
        return self._spirals[key]

    def cf_f(self, corner):
        cf = self.sizes["cf"]
        return cf["units"] * mim_capacitance(cf["unit_w_um"], cf["unit_l_um"], corner)

    def cn_f(self, corner):
        cn = self.sizes["cn"]
        return cn["units"] * mim_capacitance(cn["w_um"], cn["l_um"], corner)

    def branch(self, case, if_a, drain):
        if drain not in DRAINS:
            raise NotchError(f"drain must be one of {', '.join(DRAINS)}, got {drain!r}")
        return Branch(self.spiral(case), self.cf_f(case.corner),
                      MIM_SERIES_OHM / self.sizes["cf"]["units"], self.cn_f(case.corner), drain,
                      self.points.bias(case.corner.name, if_a))

    def paper(self, case, if_a):
        mn = self.points.bias(case.corner.name, if_a)["mn"]
        spiral = self.spiral(case)
        return paper_model(spiral.l_h, spiral.r_ohm, mn["rg"], mn["cgs"], self.cf_f(case.corner),
                           mn["gm"], self.cn_f(case.corner) + spiral.c_end_f)

    def null(self, case, if_a, model):
        """Image frequency and the impedance there, at one If."""
        if model == "paper":
            found = self.paper(case, if_a)
            return Extreme(found["f_image_hz"], complex(found["r_net_ohm"]), 1)
        branch = self.branch(case, if_a, model)
        return extreme_impedance(lambda f: branch_impedance(f, branch), NULL_WINDOW_HZ)

    def wanted(self, case, if_a, model, image_hz):
        if model == "paper":
            return self.paper(case, if_a)["f_wanted_hz"]
        branch = self.branch(case, if_a, model)
        return extreme_impedance(lambda f: branch_impedance(f, branch, with_cn=True),
                                 (image_hz, POLE_TOP_HZ), least=False).f_hz

    def span(self, corner):
        low, high = self.points.span_a(corner.name)
        return max(low, IF_SPAN_A[0]), min(high, IF_SPAN_A[1])

    def solve(self, case, model):
        """If_c, the image and wanted frequency there, the slope, and the null at the sizes' If."""
        if model not in MODELS:
            raise NotchError(f"model must be one of {', '.join(MODELS)}, got {model!r}")

        def net(if_a):
            return self.null(case, if_a, model).z.real

        low, high = self.span(case.corner)
        bracket_low, bracket_high, scanned = bracket_root(net, np.geomspace(low, high, IF_SCAN_POINTS))
        if_c, root_steps = find_root(net, bracket_low, bracket_high)
        image = self.null(case, if_c, model)
        step = if_c * SLOPE_STEP
        slope = (net(if_c + step) - net(if_c - step)) / (2 * step)
        nominal_a = self.sizes["bias"]["if_ma"] * 1e-3
        nominal = self.null(case, nominal_a, model)
        return Solution(case, model, if_c, self.points.bias(case.corner.name, if_c)["iref_a"],
                        image.f_hz, self.wanted(case, if_c, model, image.f_hz), slope, nominal_a,
                        nominal.z.real, nominal.z,
                        {"scan": scanned, "root": root_steps, "null": image.steps})


def solve_all(notch, case_list, models=MODELS):
    return [notch.solve(case, model) for case in case_list for model in models]


# REPORT

def report(solutions):
    """Markdown table of the solutions."""
    lines = ["| Case | Model | Image (MHz) | Wanted (MHz) | If_c (mA) | Iref (mA) | "
             "Slope (ohm/mA) | R at If (ohm) | abs Z at If (ohm) | Steps |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    names = {"paper": "paper", "vdd": "branch, drain at vdd", "x": "branch, drain at node X"}
    for solution in solutions:
        steps = solution.steps
        lines.append(
            f"| {solution.case.label} | {names[solution.model]} | {solution.f_image_hz / 1e6:.1f} | "
            f"{solution.f_wanted_hz / 1e6:.1f} | {solution.if_c_a * 1e3:.4f} | "
            f"{solution.iref_a * 1e3:.4f} | {solution.slope_ohm_a * 1e-3:.2f} | "
            f"{solution.r_nominal_ohm:+.2f} | {abs(solution.z_nominal):.2f} | "
            f"{steps['scan']}+{steps['root']}+{steps['null']} |")
    return "\n".join(lines) + "\n"
