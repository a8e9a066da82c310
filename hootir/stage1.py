import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from hootir import inductor, notch
from hootir.nodex import (F_WANTED_HZ, Branch, Case, ChainError, _mos, _network, _stacked,
                          impedance, read_design, stage1_elements, stage1_parts)
from hootir.sizes import NMOS, SizesError, output_units, read_first_cut
from hootir.spiral_capacitance import SpiralCapacitanceError
from hootir.tables import TableError, load_toml

# DRAWING
SPIRAL_WIDTH_UM = 10.0  # the families whose substrate capacitance is solved
SPIRAL_SPACE_UM = 2.1
PLATE_GRID_UM = 0.01
RESISTOR_WIDTH_UM = 1.0
RESISTOR_GRID_UM = 0.01

# SEARCH LIMITS
DENSITY_SPAN_A_UM = (5e-6, 400e-6)
DENSITY_POINTS = 41
DENSITY_STEPS = 40
DENSITY_TOLERANCE = 1e-3  # relative
CEX_RATIO_MAX = 20.0  # Cex over the gate capacitance of M1
MATCH_ROUNDS = 12
MATCH_TOLERANCE = 1e-4  # relative, on Cex, Ls and Lg between rounds
ROOT_STEPS = 60
FAMILY_POINTS = 9
CROSSING_POINTS = 24

# FREQUENCY SWEEP OF THE REAL PART
SWEEP_HZ = (0.5e9, 15e9)
SWEEP_POINTS = 2001
SWEEP_STEPS = 60

GAIN_GRID_HZ = (0.5e9, 8e9, 751)  # 10 MHz steps

# NOISE PARAMETERS
NOISE_ADMITTANCES = ((1.0, 0.0), (0.5, 0.0), (2.0, 0.0), (1.0, 1.0), (1.0, -1.0), (0.5, 1.5),
                     (2.0, -2.0))  # source conductance and susceptance, in units of 1/Rs


class Stage1Error(Exception):
    """A stage 1 that cannot be sized or checked."""


# PICKS

def least_index(values):
    """Index of the least value, which must lie inside the list, so that it is a minimum."""
    values = np.asarray(values, dtype=float)
    if values.size < 3 or not np.all(np.isfinite(values)):
        raise Stage1Error("the least value needs three or more finite values")
    k = int(np.argmin(values))
    if k in (0, values.size - 1):
        raise Stage1Error(f"the least value lies at an end of the sweep (point {k + 1} of "
                          f"{values.size})")
    return k


def golden_least(function, low, high, tolerance, steps):
    """The abscissa of the least value of a function with one minimum in low to high."""
    ratio = (math.sqrt(5) - 1) / 2
    a, b = low, high
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    fc, fd = function(c), function(d)
    for _ in range(steps):
        if b - a <= tolerance * abs(b + a) / 2:
            return (a + b) / 2
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - ratio * (b - a)
            fc = function(c)
        else:
            a, c, fc = c, d, fd
            d = a + ratio * (b - a)
            fd = function(d)
    raise Stage1Error(f"the least value is not settled within {steps} steps")


def _root(function, low, high, what):
    try:
        return brentq(function, low, high, xtol=1e-15, rtol=1e-10, maxiter=ROOT_STEPS)
    except ValueError:
        raise Stage1Error(f"{what}: no root between {low:.6g} and {high:.6g}") from None
    except RuntimeError:
        raise Stage1Error(f"{what}: not settled within {ROOT_STEPS} steps") from None


def first_crossing(function, low, high, what, points=CROSSING_POINTS):
    """The first root of a function on a logarithmic scan from low up to high, where it
    turns from negative to positive."""
    grid = np.geomspace(low, high, points)
    previous = function(grid[0])
    for a, b in zip(grid, grid[1:]):
        value = function(b)
        if previous < 0 <= value:
            return _root(function, a, b, what)
        previous = value
    raise Stage1Error(f"{what}: no rising root from {low:.4g} to {high:.4g}")


# NOISE PARAMETERS

@dataclass(frozen=True)
class NoiseParameters:
    nf_min_db: float
    rn_ohm: float
    y_opt_s: complex

    @property
    def z_opt_ohm(self):
        return 1 / self.y_opt_s

    def nf_db(self, y_source_s):
        """Noise figure at a source admittance."""
        gs = y_source_s.real
        factor = (10 ** (self.nf_min_db / 10)
                  + self.rn_ohm / gs * abs(y_source_s - self.y_opt_s) ** 2)
        return 10 * math.log10(factor)


def fit_noise_parameters(samples):
    """NFmin, Rn and Yopt from (source admittance, noise factor) pairs, by least squares on
    F Gs = (Fmin - 2 Rn Gopt) Gs + Rn |Ys|^2 - 2 Rn Bopt Bs + Rn |Yopt|^2."""
    if len(samples) < 4:
        raise Stage1Error(f"{len(samples)} source admittances, where the fit needs four or more")
    rows, right = [], []
    for y_source, factor in samples:
        gs, bs = y_source.real, y_source.imag
        if not (gs > 0 and math.isfinite(bs) and math.isfinite(factor) and factor >= 1):
            raise Stage1Error(f"a sample at Ys = {y_source:.4g} S has noise factor {factor!r}")
        rows.append([gs, gs * gs + bs * bs, bs, 1.0])
        right.append(factor * gs)
    (a, rn, c, d), *_ = np.linalg.lstsq(np.array(rows), np.array(right), rcond=None)
    if not rn > 0:
        raise Stage1Error(f"the fit gives Rn = {rn:.4g} ohm, not a noisy two-port")
    b_opt = -c / (2 * rn)
    g_squared = d / rn - b_opt ** 2
    if not g_squared > 0:
        raise Stage1Error("the fit gives no positive optimum source conductance")
    g_opt = math.sqrt(g_squared)
    f_min = a + 2 * rn * g_opt
    if not f_min >= 1:
        raise Stage1Error(f"the fit gives a least noise factor of {f_min:.4g}, below 1")
    return NoiseParameters(10 * math.log10(f_min), float(rn), complex(g_opt, b_opt))


def noise_factor(elements, y_source_s, output, f_hz, temp_c):
    """Noise factor of a network of chain elements fed at node in by a source of admittance
    y_source_s held at 290 K. output is a node whose voltage is the output."""
    w = 2 * math.pi * f_hz
    source = [("r", "rs", ("in", "gnd"), (1 / y_source_s.real,))]
    if y_source_s.imag > 0:
        source.append(("c", "bs", ("in", "gnd"), (y_source_s.imag / w,)))
    elif y_source_s.imag < 0:
        source.append(("l", "bs", ("in", "gnd"), (-1 / (w * y_source_s.imag), 0.0)))
    net = _network(source + list(elements), temp_c)
    powers = net.output_noise(f_hz, net.voltage_weights(f_hz, output))
    return float(sum(powers.values())[0] / powers["rs"][0])


def noise_parameters(elements, output, f_hz, temp_c, source_ohm):
    samples = []
    for g, b in NOISE_ADMITTANCES:
        y = complex(g, b) / source_ohm
        samples.append((y, noise_factor(elements, y, output, f_hz, temp_c)))
    return fit_noise_parameters(samples)


INPUT_PARTS = ("rcblock", "cblock", "lg", "lg_a", "lg_b")


def core(elements):
    """Stage-1 elements from the gate of M1 on, the gate node renamed to in."""
    def renamed(nodes):
        return tuple("in" if node == "g1" else node for node in nodes)

    return [(kind, name, renamed(nodes), values) for kind, name, nodes, values in elements
            if name not in INPUT_PARTS]


def sense(output):
    """A noiseless 1 ohm from a node to ground, whose voltage is the current into it."""
    return [("quiet", "sense", (output, "gnd"), (1.0,))]


# SPIRALS

class Family:
    """One family of spirals (width, spacing, turns): L by the sum and the substrate
    capacitance by the committed solves, against the opening."""

    def __init__(self, turns, capacitances):
        self.turns = turns
        self.capacitances = capacitances
        low = inductor.min_inner_um(SPIRAL_WIDTH_UM, SPIRAL_SPACE_UM, turns)
        openings = np.linspace(low, inductor.INNER_LIMIT_UM, FAMILY_POINTS)
        values = [inductor.inductance(self.shape(d)) for d in openings]
        self.span_h = (values[0], values[-1])
        self._opening = PchipInterpolator(values, openings)

    def shape(self, inner_um):
        return inductor.Spiral(SPIRAL_WIDTH_UM, SPIRAL_SPACE_UM, float(inner_um), self.turns)

    def opening(self, l_h):
        return float(self._opening(l_h))

    def model(self, l_h, q, temp_c):
        """The spiral of one L as the search sees it, L continuous."""
        shape = self.shape(self.opening(l_h))
        try:
            c_f = self.capacitances.capacitance(shape)
        except SpiralCapacitanceError as error:
            raise Stage1Error(str(error)) from None
        r_ohm = inductor.resistance_at(inductor.series_resistance(l_h, q), temp_c)
        return notch.Spiral(l_h, r_ohm, c_f / 2)


class Spirals:
    """The families of 1 to 4 turns; a spiral takes the fewest turns that reach its L."""

    def __init__(self, capacitances, turn_choices=(1, 2, 3, 4)):
        self.families = [Family(turns, capacitances) for turns in turn_choices]

    def family(self, l_h):
        for family in self.families:
            if family.span_h[0] <= l_h <= family.span_h[1]:
                return family
        low, high = self.families[0].span_h[0], self.families[-1].span_h[1]
        raise Stage1Error(f"no spiral of {SPIRAL_WIDTH_UM:g} um width reaches "
                          f"{l_h * 1e9:.4g} nH (the families span {low * 1e9:.3g} to "
                          f"{high * 1e9:.3g} nH)")

    def model(self, l_h, q, temp_c):
        return self.family(l_h).model(l_h, q, temp_c)

    def drawn(self, l_h):
        """The kit's sizes of the spiral for one L, on the drawing grid."""
        family = self.family(l_h)
        try:
            design = inductor.design(l_h, SPIRAL_WIDTH_UM, SPIRAL_SPACE_UM, family.turns)
        except inductor.InductorError as error:
            raise Stage1Error(str(error)) from None
        shape = design.spiral
        return {"w_um": shape.width_um, "s_um": shape.space_um, "d_um": shape.inner_um,
                "turns": shape.turns, "l_nh": round(l_h * 1e9, 6)}


# PLATES AND RESISTORS

def plate(c_f, corner):
    """cap_cmim squares in parallel that give c_f at a corner, each side on the drawing grid
    and within the kit's largest."""
    if not c_f > 0:
        raise Stage1Error(f"a cap_cmim of {c_f!r} F cannot be drawn")
    largest = notch.mim_capacitance(notch.MIM_SIDE_MAX_UM, notch.MIM_SIDE_MAX_UM, corner)
    units = max(1, math.ceil(c_f / largest - 1e-9))
    side = _root(lambda s: notch.mim_capacitance(s, s, corner) - c_f / units, 0.1,
                 notch.MIM_SIDE_MAX_UM * 1.01, "the side of a cap_cmim")
    side = round(round(side / PLATE_GRID_UM) * PLATE_GRID_UM, 2)
    return {"w_um": side, "l_um": side, "units": units}


def resistor(r_ohm, resistors, corner):
    """An rppd of RESISTOR_WIDTH_UM that gives r_ohm at a corner, its length on the grid."""
    def excess(length):
        return resistors.resistance("rppd", RESISTOR_WIDTH_UM, length, corner) - r_ohm

    length = _root(excess, 1.0, 1000.0, f"the length of an rppd of {r_ohm:g} ohm")
    length = round(round(length / RESISTOR_GRID_UM) * RESISTOR_GRID_UM, 2)
    return {"model": "rppd", "w_um": RESISTOR_WIDTH_UM, "l_um": length}


# DESIGN INPUTS

@dataclass(frozen=True)
class Inputs:
    id_a: float  # drain current of M1
    source_ohm: float
    l_um: float  # of M1 and M1c
    cblock_f: float
    r_bias_ohm: float
    ld1_h: float
    q: float  # of every spiral at 5.25 GHz and 27 C


@dataclass(frozen=True)
class Budget:
    limit_ma: float
    stage1_ma: float
    stage2_ma: float
    notch_ma: float  # at the maximum setting, by the first cut
    bias_ma: float

    @property
    def total_ma(self):
        return self.stage1_ma + self.stage2_ma + self.notch_ma + self.bias_ma


def supply_limit_ma(limits_path):
    rows = [row for row in load_toml(limits_path, Stage1Error).get("spec", [])
            if isinstance(row, dict) and row.get("name") == "supply_current"]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)):
        raise Stage1Error(f"{limits_path}: no supply_current row with a max")
    return float(rows[0]["max"])


def budget(design_path, limits_path, design):
    """The supply at tt with the notch of the first cut at its maximum setting: Mt's If, Mr's
    reference and the generator's core of Ma and Mb."""
    try:
        first = read_first_cut(design_path)
    except SizesError as error:
        raise Stage1Error(str(error)) from None
    generator = first["notch_bias"]
    ratio = (output_units(generator, generator["maximum"])
             / output_units(generator, generator["nominal"]))
    notch_ma = ((first["bias"]["if_ma"] + first["bias"]["iref_ma"]) * ratio
                + 2 * generator["core_ua"] * 1e-3)
    reserve = load_toml(design_path, Stage1Error).get("bias_search", {}).get("supply_reserve_ma")
    if not (isinstance(reserve, (int, float)) and not isinstance(reserve, bool)
            and math.isfinite(reserve) and reserve >= 0):
        raise Stage1Error(f"{design_path}: [bias_search] supply_reserve_ma must be a number of "
                          f"0 or more, got {reserve!r}")
    return Budget(supply_limit_ma(limits_path), design["stage1"]["id_ma"],
                  design["stage2"]["id_ma"], notch_ma, float(reserve))


def read_inputs(design_path, limits_path):
    """The designer's inputs of stage 1, refused when the supply limit cannot hold M1's
    current beside stage 2, the notch at its maximum setting and the bias network."""
    try:
        design = read_design(design_path)
    except ChainError as error:
        raise Stage1Error(str(error)) from None
    held = budget(design_path, limits_path, design)
    if held.total_ma > held.limit_ma:
        raise Stage1Error(
            f"{design_path}: M1 at {held.stage1_ma:g} mA with stage 2 at {held.stage2_ma:g} mA, "
            f"the notch at its maximum setting ({held.notch_ma:.3f} mA) and the bias network "
            f"({held.bias_ma:g} mA) draw {held.total_ma:.3f} mA, over the supply limit of "
            f"{held.limit_ma:g} mA")
    one = design["stage1"]
    return Inputs(one["id_ma"] * 1e-3, one["source_ohm"], one["l_um"], one["cblock_pf"] * 1e-12,
                  one["r_bias_ohm"], design["nodex"]["ld1_nh"] * 1e-9, design["spirals"]["q"])


# SIZING

@dataclass(frozen=True)
class Sizing:
    """The sizes of stage 1 and the figures at tt that chose them."""
    sizes: dict  # as the sizes file holds stage1
    density_a_um: float  # of least NFmin
    device_nf_min_db: float
    cex_f: float
    ls_h: float
    lg_h: float
    tank_f: float  # the ideal capacitance that tunes Ld1 at node X while sizing
    rounds: int
    z_in_ohm: complex  # of the drawn sizes, at the band
    core: NoiseParameters  # of the drawn sizes at the gate of M1, into the tuned node X
    noise: NoiseParameters  # of the drawn sizes at rfin, into the tuned node X
    nf_db: float  # from the source resistance


class Sizer:
    """Stage 1 at tt from the designer's inputs, the tables and the spiral families."""

    def __init__(self, inputs, table, corner, capacitances, resistors, f_hz=F_WANTED_HZ):
        self.inputs = inputs
        self.table = table
        self.corner = corner
        self.f_hz = f_hz
        self.w = 2 * math.pi * f_hz
        self.capacitances = capacitances
        self.spirals = Spirals(capacitances)
        self.resistors = resistors
        self.finger_um = table.w_um / table.meta["ng"]

    # density

    def points(self, w_um):
        device = {"w_um": w_um, "l_um": self.inputs.l_um}
        try:
            m1, m1c = _stacked(self.table, NMOS, device, device, self.inputs.id_a, self.corner.vdd)
        except (ChainError, TableError) as error:
            raise Stage1Error(f"M1 of {w_um:.4g} um: {error}") from None
        return {"m1": m1, "m1c": m1c}

    def device_nf_min(self, density):
        """NFmin of M1 alone at a current density, its drain at the cascode's source voltage
        and AC ground."""
        m1 = self.points(self.inputs.id_a / density)["m1"]
        elements = [_mos("m1", m1, NMOS, self.inputs.l_um, ("d", "in", "gnd", "gnd")),
                    *sense("d")]
        return noise_parameters(elements, "d", self.f_hz, self.corner.temp,
                                self.inputs.source_ohm).nf_min_db

    def least_density(self):
        densities = np.geomspace(*DENSITY_SPAN_A_UM, DENSITY_POINTS)
        values = []
        for density in densities:
            try:
                values.append(self.device_nf_min(density))
            except Stage1Error:
                break  # past the tables' reach at the cascode's voltages
        if len(values) < 3:
            raise Stage1Error(f"the tables reach only {len(values)} of the swept densities")
        k = least_index(values)
        found = golden_least(lambda log: self.device_nf_min(math.exp(log)),
                             math.log(densities[k - 1]), math.log(densities[k + 1]),
                             DENSITY_TOLERANCE, DENSITY_STEPS)
        return math.exp(found)

    # the stage while it is searched

    def parts(self, cex_f, ls_h, lg_h):
        esr = notch.MIM_SERIES_OHM
        q, temp = self.inputs.q, self.corner.temp
        return {"cblock": (self.inputs.cblock_f, esr), "cex": (cex_f, esr),
                "lg": self.spirals.model(lg_h, q, temp), "ls": self.spirals.model(ls_h, q, temp),
                "ld1": self.spirals.model(self.inputs.ld1_h, q, temp)}

    def tank(self, points, ld1):
        """The capacitance at node X that tunes Ld1 with the drain of M1c to the band."""
        c_f = 1 / (self.w ** 2 * ld1.l_h) - points["m1c"]["cdd"] - ld1.c_end_f
        if not c_f > 0:
            raise Stage1Error(f"Ld1 of {ld1.l_h * 1e9:.4g} nH resonates below the band with the "
                              f"drain of M1c alone")
        return c_f

    def elements(self, points, parts, tuned=True):
        """Stage 1 without its source; tuned ends node X in Ld1 and the tank capacitance, else
        in a noiseless 1 ohm to ground."""
        found = stage1_elements(parts if tuned else {k: v for k, v in parts.items() if k != "ld1"},
                                points, self.inputs.r_bias_ohm)
        if tuned:
            found.append(("c", "tank", ("x", "gnd"), (self.tank(points, parts["ld1"]),)))
        else:
            found += sense("x")
        return found

    def z_in(self, points, parts):
        return complex(impedance(self.elements(points, parts), [self.f_hz], "in")[0])

    def noise(self, points, parts, tuned=True):
        return noise_parameters(self.elements(points, parts, tuned), "x", self.f_hz,
                                self.corner.temp, self.inputs.source_ohm)

    def core_noise(self, points, parts):
        """Noise parameters at the gate of M1, of M1 with Cex, Ls, the gate resistor and the
        cascode into the tuned node X."""
        return noise_parameters(core(self.elements(points, parts)), "x", self.f_hz,
                                self.corner.temp, self.inputs.source_ohm)

    # the three solves

    def cex_for(self, points, ls_h, lg_h):
        """Cex that puts the real part of the optimum source impedance at the gate of M1 on the
        source resistance. Cex can only lower it."""
        target = self.inputs.source_ohm

        def excess(cex_f):
            return self.core_noise(points, self.parts(cex_f, ls_h, lg_h)).z_opt_ohm.real - target

        least = points["m1"]["cgg"] * 1e-6
        if excess(least) < 0:
            raise Stage1Error(
                f"M1 at {self.inputs.id_a * 1e3:g} mA puts the real part of the optimum source "
                f"impedance at {excess(least) + target:.1f} ohm with no Cex, below "
                f"{target:g} ohm, and Cex can only lower it; draw less current")
        most = points["m1"]["cgg"] * CEX_RATIO_MAX
        if excess(most) > 0:
            raise Stage1Error(f"Cex of {CEX_RATIO_MAX:g} times the gate capacitance still leaves "
                              f"the real part of the optimum source impedance above {target:g} ohm")
        return _root(excess, least, most, "Cex")

    def match(self, points, cex_f):
        """Ls and Lg that put the input impedance at rfin on the source resistance. Each is
        the first crossing up from the least spiral, because the end capacitance of a large
        Lg brings a parallel resonance into the band."""
        low = self.spirals.families[0].span_h[0] * (1 + 1e-9)
        high = self.spirals.families[-1].span_h[1] * (1 - 1e-9)

        def lg_for(ls):
            return first_crossing(lambda lg: self.z_in(points, self.parts(cex_f, ls, lg)).imag,
                                  low, high, "Lg that cancels the input reactance")

        def excess(ls):
            z = self.z_in(points, self.parts(cex_f, ls, lg_for(ls)))
            return z.real - self.inputs.source_ohm

        ls = first_crossing(excess, low, self.spirals.families[1].span_h[1],
                            "Ls that sets the input resistance")
        return ls, lg_for(ls)

    def size(self):
        density = self.least_density()
        device_nf_min = self.device_nf_min(density)
        ng = max(1, round(self.inputs.id_a / density / self.finger_um))
        w_um = ng * self.finger_um
        points = self.points(w_um)
        cex, ls, lg = points["m1"]["cgg"], 0.3e-9, 2e-9
        for rounds in range(1, MATCH_ROUNDS + 1):
            previous = (cex, ls, lg)
            cex = self.cex_for(points, ls, lg)
            ls, lg = self.match(points, cex)
            changes = [abs(new / old - 1) for new, old in zip((cex, ls, lg), previous)]
            if max(changes) <= MATCH_TOLERANCE:
                break
        else:
            raise Stage1Error(f"Cex, Ls and Lg do not settle within {MATCH_ROUNDS} rounds")

        transistor = {"model": NMOS, "w_um": round(w_um, 6), "l_um": self.inputs.l_um, "ng": ng,
                      "rfmode": 0}
        sizes = {"m1": transistor, "m1c": dict(transistor),
                 "cex": plate(cex, self.corner), "cblock": plate(self.inputs.cblock_f, self.corner),
                 "lg": self.spirals.drawn(lg), "ls": self.spirals.drawn(ls),
                 "ld1": self.spirals.drawn(self.inputs.ld1_h),
                 "rb": resistor(self.inputs.r_bias_ohm, self.resistors, self.corner),
                 "bias": {"id_ma": round(self.inputs.id_a * 1e3, 6)}}
        drawn = self.drawn_parts(sizes)
        noise = self.noise(points, drawn)
        nf_db = noise.nf_db(complex(1 / self.inputs.source_ohm, 0))
        return Sizing(sizes, density, device_nf_min, cex, ls, lg,
                      self.tank(points, drawn["ld1"]), rounds, self.z_in(points, drawn),
                      self.core_noise(points, drawn), noise, nf_db)

    def drawn_parts(self, sizes):
        """The passives of the drawn sizes at the sizing's corner."""
        def spiral(entry):
            try:
                return notch.spiral_at(entry, self.inputs.q, self.corner.temp, self.capacitances)
            except notch.NotchError as error:
                raise Stage1Error(str(error)) from None

        return stage1_parts(sizes, self.corner, spiral)


# REAL PART OF THE INPUT IMPEDANCE

@dataclass(frozen=True)
class Least:
    f_hz: float
    value: float


def least_real(function, span_hz=SWEEP_HZ, points=SWEEP_POINTS, steps=SWEEP_STEPS):
    """The least of a real function of frequency over a span: a logarithmic grid, then a
    golden search about every local minimum of the grid."""
    grid = np.geomspace(*span_hz, points)
    values = np.asarray(function(grid), dtype=float)
    if values.shape != grid.shape or not np.all(np.isfinite(values)):
        raise Stage1Error("the real part is not finite everywhere on the grid")
    best = Least(float(grid[int(np.argmin(values))]), float(np.min(values)))
    inner = [k for k in range(1, points - 1)
             if values[k] <= values[k - 1] and values[k] <= values[k + 1]]
    for k in inner:
        found = golden_least(lambda log: float(function(np.array([math.exp(log)]))[0]),
                             math.log(grid[k - 1]), math.log(grid[k + 1]), 1e-9, steps)
        value = float(function(np.array([math.exp(found)]))[0])
        if value < best.value:
            best = Least(math.exp(found), value)
    return best


def check_positive(least, label):
    if not least.value > 0:
        raise Stage1Error(f"{label}: the real part of the input impedance falls to "
                          f"{least.value:.4g} ohm at {least.f_hz / 1e9:.4g} GHz")
    return least


def input_impedance(chain, branch, corner, if_a, case, f_hz):
    """Impedance into rfin of the chain, without the source."""
    elements = [element for element in chain.elements(branch, corner, if_a, case)
                if element[1] != "rs"]
    return impedance(elements, f_hz, "in")


def node_x_noise_figure_db(chain, branch, corner, if_a, case, f_hz=F_WANTED_HZ):
    """Noise figure of stage 1 into the chain's node X, from a source at 290 K."""
    net = chain.network(branch, corner, if_a, case, noise=True)
    powers = net.output_noise(f_hz, net.voltage_weights(f_hz, "x"))
    return float(10 * np.log10(sum(powers.values())[0] / powers["rs"][0]))


def stage_noise_parameters(chain, corner, f_hz=F_WANTED_HZ):
    """NFmin, Rn and Yopt of the sized stage 1 at rfin at a corner, node X held at AC ground
    through a noiseless 1 ohm."""
    parts = stage1_parts(chain.stage1, corner,
                         lambda entry: chain.stage_spiral(entry, chain.design["spirals"]["q"],
                                                          corner.temp))
    parts.pop("ld1")
    r_bias = chain.design["stage1"]["r_bias_ohm"] * chain.resistor_ratio(corner)
    elements = stage1_elements(parts, chain.stages(corner), r_bias) + sense("x")
    return noise_parameters(elements, "x", f_hz, corner.temp,
                            chain.design["stage1"]["source_ohm"])


# REPORT

@dataclass(frozen=True)
class CornerFigures:
    corner: str
    if_nominal_a: float
    if_maximum_a: float
    z_in_ohm: complex
    s11_db: float
    nf_db: float  # into node X with the notch at the nominal setting
    noise: NoiseParameters  # at rfin, node X at AC ground
    least: Least  # of the real part at the maximum setting
    peaks: tuple  # (Hz, dB) of every local maximum of the chain's gain on GAIN_GRID_HZ


def corner_figures(chain, branch, currents, maximum):
    """The chain's stage-1 figures at every corner, with the notch branch at its nominal
    currents (by corner name) and at the maximum setting (maximum gives its current)."""
    source = chain.design["stage1"]["source_ohm"]
    case = Case(chain.design["spirals"]["q"])
    found = []
    for corner in chain.corners.values():
        nominal = currents[corner.name]
        most = maximum(nominal)
        z = complex(input_impedance(chain, branch, corner, nominal, case, [F_WANTED_HZ])[0])
        s11 = 20 * math.log10(abs((z - source) / (z + source)))
        least = least_real(lambda f: input_impedance(chain, branch, corner, most, case, f).real)
        found.append(CornerFigures(corner.name, nominal, most, z, s11,
                                   node_x_noise_figure_db(chain, branch, corner, nominal, case),
                                   stage_noise_parameters(chain, corner), least,
                                   gain_peaks(chain, branch, corner, nominal, case)))
    return found


def gain_peaks(chain, branch, corner, if_a, case):
    """Every local maximum of the chain's gain (drain current of M3 per volt of source EMF)
    on a grid, as (Hz, dB)."""
    grid = np.linspace(*GAIN_GRID_HZ)
    gain = 20 * np.log10(np.abs(chain.gain(chain.network(branch, corner, if_a, case), grid)))
    return tuple((float(grid[k]), float(gain[k])) for k in range(1, len(grid) - 1)
                 if gain[k] > gain[k - 1] and gain[k] >= gain[k + 1])


def drawn_branch(sizes, levers):
    """The notch branch of a sizes file with the levers of the search's choice."""
    return Branch({key: sizes["lf"][key] for key in ("w_um", "s_um", "d_um", "turns")},
                  sizes["mn"]["w_um"], sizes["cf"]["units"], sizes["cn"]["w_um"], levers.r_lf_ohm,
                  levers.r_cn_ohm, levers.ls2_ph, cn_units=sizes["cn"]["units"])


def recorded_currents(record, names):
    """If at the nominal setting of the drawn notch at every corner, from the centring's record."""
    found = {}
    for name in names:
        value = record.get("corner", {}).get(name, {}).get("if_nominal_ma")
        if not (isinstance(value, (int, float)) and not isinstance(value, bool)
                and math.isfinite(value) and value > 0):
            raise Stage1Error(f"the centring's record gives no if_nominal_ma at {name}")
        found[name] = value * 1e-3
    return found


def _complex(z, unit="ohm"):
    sign = "+" if z.imag >= 0 else "-"
    return f"{z.real:.2f} {sign} j{abs(z.imag):.2f} {unit}"


def render_report(sizings, figure_sets, stability_rows, sources):
    """The sizing report: the sizes at each Q, the chain's figures at every corner with the
    notch as its schematic holds it and as extracted, and the oscillation cases of the drawn
    notch."""
    lines = [f"# Stage 1 sizing report, written by hootir stage1 from {sources}.", ""]
    lines += ["## Sizes at tt", "",
              "| | " + " | ".join(f"Q {q:g}" for q in sizings) + " |",
              "|---|" + "---|" * len(sizings)]

    def row(label, value):
        lines.append(f"| {label} | " + " | ".join(value(s) for s in sizings.values()) + " |")

    row("density of least NFmin (uA/um)", lambda s: f"{s.density_a_um * 1e6:.1f}")
    row("NFmin of M1 alone (dB)", lambda s: f"{s.device_nf_min_db:.3f}")
    row("M1 and M1c (um, fingers)", lambda s: f"{s.sizes['m1']['w_um']:g}, {s.sizes['m1']['ng']}")
    row("Cex (fF)", lambda s: f"{s.cex_f * 1e15:.1f}")
    row("Cex drawn (um, units)",
        lambda s: f"{s.sizes['cex']['w_um']:g} x {s.sizes['cex']['l_um']:g}, "
                  f"{s.sizes['cex']['units']}")
    for name, key in (("Ls", "ls"), ("Lg", "lg"), ("Ld1", "ld1")):
        row(f"{name} (nH, turns, d um)",
            lambda s, key=key: f"{s.sizes[key]['l_nh']:.3f}, {s.sizes[key]['turns']}, "
                               f"{s.sizes[key]['d_um']:g}")
    row("tank at node X while sizing (fF)", lambda s: f"{s.tank_f * 1e15:.1f}")
    row("input impedance (ohm)", lambda s: _complex(s.z_in_ohm))
    row("Zopt at the gate of M1 (ohm)", lambda s: _complex(s.core.z_opt_ohm))
    row("NFmin at rfin (dB)", lambda s: f"{s.noise.nf_min_db:.3f}")
    row("Rn (ohm)", lambda s: f"{s.noise.rn_ohm:.2f}")
    row("Zopt at rfin (ohm)", lambda s: _complex(s.noise.z_opt_ohm))
    row("NF from 50 ohm (dB)", lambda s: f"{s.nf_db:.3f}")
    row("rounds", lambda s: str(s.rounds))

    views = {"schematic": ("the drawn notch of the sizes file as its schematic holds it, with the "
                           "If that the centring's record measured through notch_bias"),
             "extracted": ("the drawn notch with the extraction's wiring and the correction "
                           "fitted to its drawn null at each corner, as the sign-off simulates "
                           "it, with the same If")}
    for view, figures in figure_sets.items():
        lines += ["", f"## The chain at every corner, notch {view}", "",
                  f"The notch is {views[view]}. The band figures are at the nominal setting, "
                  "and the least real part from 0.5 to 15 GHz at the maximum setting. The noise "
                  "parameters are those at rfin with node X at AC ground.", "",
                  "| corner | If nominal (mA) | Zin (ohm) | S11 (dB) | NF into node X (dB) | "
                  "NFmin (dB) | Rn (ohm) | Yopt (mS) | If maximum (mA) | least Re(Zin) (ohm) | "
                  "at (GHz) |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        for item in figures:
            lines.append(f"| {item.corner} | {item.if_nominal_a * 1e3:.4f} | "
                         f"{_complex(item.z_in_ohm)} | {item.s11_db:.2f} | {item.nf_db:.3f} | "
                         f"{item.noise.nf_min_db:.3f} | {item.noise.rn_ohm:.2f} | "
                         f"{_complex(item.noise.y_opt_s * 1e3, '')} | "
                         f"{item.if_maximum_a * 1e3:.4f} | {item.least.value:.3f} | "
                         f"{item.least.f_hz / 1e9:.3f} |")
        lines += ["", "Peaks of the chain's gain (drain current of M3 per volt of source EMF) "
                      "from 0.5 to 8 GHz in 10 MHz steps, at the nominal setting:", ""]
        for item in figures:
            peaks = ", ".join(f"{f / 1e9:.2f} GHz ({db:.1f} dB)" for f, db in item.peaks)
            lines.append(f"- {item.corner}: {peaks or 'none inside the sweep'}")

    lines += ["", "## Oscillation of the drawn notch at the maximum setting", "",
              "| case | If maximum (mA) | If_osc (mA) | setting | margin |",
              "|---|---|---|---|---|"]
    for item in stability_rows:
        if "if_osc_ma" in item:
            lines.append(f"| {item['case']} | {item['if_maximum_ma']:.4f} | "
                         f"{item['if_osc_ma']:.4f} | {item['osc_setting']:.2f} | "
                         f"{item['margin']:+.1%} |")
        else:
            lines.append(f"| {item['case']} | {item['if_maximum_ma']:.4f} | "
                         f"none in the tables | | |")
    return "\n".join(lines) + "\n"
