import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from hootir import bias_search, generator, notch
from hootir.network import NetworkError
from hootir.nodex import (Branch, Case, ChainError, Correction, F_IMAGE_HZ, NO_CORRECTION,
                          impedance)
from hootir.drawn import Measured
from hootir.sizes import (GENERATOR, LAWS, SizesError, finger_um, output_ratio, output_units,
                          read_first_cut, read_sizes_text)
from hootir.tables import TableError, load_toml

ORIGIN = "hootir centre"
NULL_ROW = "notch_null_frequency"
CASE = Case(10.0)

# RULES
STEP_SHARE = 1 / 8  # most that one Cf unit moves the null, as a share of the window's width
ROUNDS = 4
CORE_SETTLE = 5e-3  # relative change of the generator's core current that counts as settled
CURRENT_LIMIT = 0.05  # the drawn If against the generator's law, relative, at every corner

# DRAWING
GRID_UM = 0.01
CF_UNIT_UM = (2.3, notch.MIM_SIDE_MAX_UM)  # least unit the bank draws with a TopVia2 pad
CN_UNIT_UM = notch.MIM_SIDE_MAX_UM

# SOLVER LIMITS
NULL_WINDOW_HZ = (3.0e9, 7.0e9)
BRACKET_FACTOR = 1.1  # steps of the Cf count while its root is bracketed
BRACKET_STEPS = 16
SENSITIVITY_STEP = 0.01  # relative change of Cf for the null's slope
ROOT_STEPS = 60
GENERATOR_PASSES = 8  # of the rppd length and the law it sets
UNIT_PASSES = 4  # new Cf units when a corrected step breaks the step rule
FIT_STEPS = 20
FIT_TOLERANCE_HZ = 1e3
FIT_TOLERANCE_OHM = 1e-3
FIT_DELTA = (1e-15, 0.01)  # finite-difference steps of the gate capacitance and the resistance

# CHECK
CHECK_NULL_HZ = 0.5e6
CHECK_REJECTION_DB = 0.05
CHECK_RELATIVE = 1e-3


class CentringError(Exception):
    """A centring that cannot run, or a correction that does not close."""


def _root(function, low, high, what, xtol):
    try:
        value, result = brentq(function, low, high, xtol=xtol, maxiter=ROOT_STEPS,
                               full_output=True, disp=False)
    except ValueError:
        raise CentringError(f"{what}: no root between {low:.6g} and {high:.6g}") from None
    if not result.converged:
        raise CentringError(f"{what}: not settled within {ROOT_STEPS} steps")
    return float(value)


def _bracketed_root(function, start, what, tolerance):
    """Root of a falling function of a count, bracketed by steps of BRACKET_FACTOR from the
    start: upward while the function is positive, downward while it is negative."""
    value = function(start)
    factor = BRACKET_FACTOR if value > 0 else 1 / BRACKET_FACTOR
    low = start
    for _ in range(BRACKET_STEPS):
        high = low * factor
        other = function(high)
        if (value > 0) != (other > 0):
            return _root(function, min(low, high), max(low, high), what, tolerance)
        low, value = high, other
    raise CentringError(f"{what}: no sign change within {BRACKET_STEPS} steps of "
                        f"{BRACKET_FACTOR:g} from {start:.4g}")


def on_grid(value, grid=GRID_UM):
    return round(round(value / grid) * grid, 6)


def down_to_grid(value, grid=GRID_UM):
    return round(math.floor(value / grid + 1e-9) * grid, 6)


# FILES

def read_window(config_path):
    """The bounds of the null's binding row in the sign-off configuration, Hz."""
    rows = [row for row in load_toml(config_path, CentringError).get("spec", [])
            if isinstance(row, dict) and row.get("name") == NULL_ROW]
    if len(rows) != 1:
        raise CentringError(f"{config_path}: {len(rows)} rows named {NULL_ROW}, where one is "
                            "expected")
    bounds = [rows[0].get(key) for key in ("min", "max")]
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool)
               and math.isfinite(value) for value in bounds) or bounds[0] >= bounds[1]:
        raise CentringError(f"{config_path}: {NULL_ROW} needs a min below its max, got "
                            f"{bounds[0]!r} and {bounds[1]!r}")
    return bounds[0] * 1e6, bounds[1] * 1e6


# STATES

@dataclass(frozen=True)
class Drawn:
    """The drawn notch as the centring varies it."""
    mn_ng: int
    cf_unit_um: float
    cf_units: int
    cn_side_um: float
    cn_units: int
    unit_ng: int  # fingers of a unit leg of the setting mirror
    rs_l_um: float  # length of the generator's resistor


@dataclass
class State:
    """One centring of a drawn notch: the currents of the nominal setting and the nulls."""
    if_a: dict  # corner: drawn If
    iref_tt_a: float  # reference current into Mr at tt, by the model
    null_hz: dict
    r_ohm: dict

    def worst_hz(self):
        return max(abs(value - F_IMAGE_HZ) for value in self.null_hz.values())


@dataclass
class Prediction:
    """The tool's figures of a drawn notch at every corner."""
    if_a: dict
    null_hz: dict
    r_ohm: dict
    rejection_db: dict
    step_hz: dict = field(default_factory=dict)  # of one Cf unit
    drift_hz: dict = field(default_factory=dict)  # corner: {term: Hz} against tt


@dataclass
class Round:
    number: int
    drawn: Drawn
    predicted: Prediction  # before drawing, with the corrections of the round before
    measured: dict  # corner: drawn.Measured
    corrections: dict  # corner: Correction fitted to this round's drawn null
    ratios: dict  # corner: drawn If over the model's
    proposal: Drawn = None
    settled: bool = False
    rejection_db: dict = field(default_factory=dict)  # of the drawn notch, with its correction


@dataclass
class Result:
    rounds: list
    drawn: Drawn
    prediction: Prediction
    stability: list
    supply_a: dict
    inputs: str = ""


def worst_corner(errors_hz):
    """The corner of the greatest absolute error; of equal ones, the first."""
    if not errors_hz:
        raise CentringError("no corner to judge")
    return max(errors_hz, key=lambda name: abs(errors_hz[name]))


# MODEL

class Centring:
    """The search's choice carried to drawn sizes, centred on the drawn null."""

    def __init__(self, search, design_path, choice_path, device_tables, corners, window_hz):
        self.search = search
        self.tables = device_tables
        self.corners = list(corners)
        self.tt = next((corner for corner in self.corners if corner.name == "tt"), None)
        if self.tt is None:
            raise CentringError("the corners hold no tt")
        self.window_hz = window_hz
        self.step_limit_hz = STEP_SHARE * (window_hz[1] - window_hz[0])
        try:
            self.first_cut = read_first_cut(design_path)
        except SizesError as error:
            raise CentringError(str(error)) from None
        self.mt = _drawn_mirror(design_path, self.first_cut)
        _, self.levers, self.choice = bias_search.read_choice(choice_path, search.laws)
        self.law_name = self.levers.law
        if self.law_name not in LAWS:
            raise CentringError(f"law {self.law_name} has no drawn generator cell (the cells "
                                f"are {', '.join(LAWS)})")
        self.cell = self._generator_cell()
        self.resistors = generator.Resistors()
        self._laws = {}
        self._chains = {}
        self._states = {}
        self._first = None
        self._memo = {}

    def _generator_cell(self):
        """The generator's law with the first cut's cell, which must be the law's own."""
        cell = self.first_cut[GENERATOR]
        sizes = generator.DEFAULTS[self.law_name]
        if cell["law"] != self.law_name:
            raise CentringError(f"the first cut's generator follows {cell['law']}, the choice "
                                f"{self.law_name}")
        pairs = (("ma.w_um", cell["ma"]["w_um"], sizes.wa_um),
                 ("ma.l_um", cell["ma"]["l_um"], sizes.l_um),
                 ("mb.w_um", cell["mb"]["w_um"], sizes.k * sizes.wa_um),
                 ("rs.w_um", cell["rs"]["w_um"], sizes.r_w_um),
                 ("md.w_um", cell["md"]["w_um"], sizes.p_w_um),
                 ("md.l_um", cell["md"]["l_um"], sizes.p_l_um))
        for name, drawn, law in pairs:
            if not math.isclose(drawn, law, rel_tol=1e-9):
                raise CentringError(f"the first cut's {GENERATOR}.{name} is {drawn:g}, the law "
                                    f"{self.law_name} has {law:g}")
        if cell["rs"]["model"] != sizes.resistor:
            raise CentringError(f"the first cut's {GENERATOR}.rs is {cell['rs']['model']}, the "
                                f"law {self.law_name} has {sizes.resistor}")
        return sizes

    # generator

    def law(self, rs_l_um):
        """The drawn generator's core current at every corner, by corner name."""
        if rs_l_um not in self._laws:
            sizes = replace(self.cell, r_l_um=rs_l_um)
            try:
                points = generator.law(self.tables, self.corners, sizes, self.resistors)
            except generator.GeneratorError as error:
                raise CentringError(str(error)) from None
            self._laws[rs_l_um] = points
        return self._laws[rs_l_um]

    def nominal_ratio(self, drawn):
        """Current into inotch at the nominal setting over the core's, by the widths."""
        return output_ratio(self._generator(drawn), self.first_cut[GENERATOR]["nominal"])

    def _generator(self, drawn):
        cell = dict(self.first_cut[GENERATOR])
        unit = dict(cell["unit"])
        unit["w_um"] = drawn.unit_ng * finger_um(unit)
        unit["ng"] = drawn.unit_ng
        cell["unit"] = unit
        return cell

    def rs_for(self, core_a):
        """The resistor length on the drawing grid that sets a core current at tt."""
        default = self.cell.r_l_um
        reference = self.law(default)["tt"].current_a

        def excess(length):
            return self._core_tt(length) - core_a

        guess = default * reference / core_a
        length = _root(excess, guess * 0.8, guess * 1.25, "the length of the generator's "
                       "resistor", GRID_UM / 10)
        return on_grid(length)

    def _core_tt(self, length):
        sizes = replace(self.cell, r_l_um=length)
        try:
            r_ohm = self.resistors.resistance(sizes.resistor, sizes.r_w_um, length, self.tt)
            return generator.solve_cell(self.tables.corner("tt"), sizes, r_ohm, self.tt.vdd).current_a
        except (generator.GeneratorError, TableError) as error:
            raise CentringError(str(error)) from None

    # drawn sizes and their chain

    def mn_w_um(self, drawn):
        return drawn.mn_ng * finger_um(self.first_cut["mn"])

    def sizes_text(self, drawn):
        return render_sizes(self.first_cut, self.mt, self.choice.lf, self.levers.lf_nh, drawn,
                            self.law(drawn.rs_l_um)["tt"].current_a, self.nominal_ratio(drawn),
                            self._generator(drawn), self.search.chain.stage1)

    def chain(self, drawn):
        """The chain around the drawn sizes, read back from their text."""
        key = replace(drawn, cf_units=0, rs_l_um=0.0)
        if key not in self._chains:
            try:
                sizes = read_sizes_text(self.sizes_text(drawn), "the drawn sizes")
            except SizesError as error:
                raise CentringError(f"the drawn sizes do not read back: {error}") from None
            self._chains[key] = self.search.chain.with_sizes(sizes)
        return self._chains[key]

    def branch(self, drawn, cf_units=None):
        return Branch(self.choice.lf, self.mn_w_um(drawn),
                      drawn.cf_units if cf_units is None else cf_units, drawn.cn_side_um,
                      self.choice.r_lf_ohm, self.choice.r_cn_ohm, self.choice.ls2_ph,
                      cn_units=drawn.cn_units)

    # nulls and currents

    def cell_null(self, chain, branch, corner, if_a):
        """Least abs(Z) into x of the cell notch, Cn included, as the zin bench sees it."""
        return self._extreme(lambda f: chain.branch_impedance(branch, corner, if_a, CASE, f,
                                                              with_cn=True))

    def branch_null(self, chain, branch, corner, if_a):
        return self._extreme(lambda f: chain.branch_impedance(branch, corner, if_a, CASE, f))

    def _extreme(self, z_of_f):
        try:
            return notch.extreme_impedance(z_of_f, NULL_WINDOW_HZ)
        except notch.NotchError as error:
            raise CentringError(str(error)) from None

    def nominal_tt(self, chain, branch):
        """Drawn If at tt that cancels the choice's fraction of the loss at the null."""
        low, high = chain.span(branch, self.tt)
        loss = self.branch_null(chain, branch, self.tt, low).z.real

        def left(if_a):
            return (self.branch_null(chain, branch, self.tt, if_a).z.real
                    - (1 - self.levers.fraction) * loss)

        if left(high) > 0:
            raise CentringError(f"no current up to {high * 1e3:.3g} mA cancels "
                                f"{self.levers.fraction:.0%} of the loss at tt")
        return _root(left, low, high, "the nominal If at tt", low * 1e-4)

    def mirror_if(self, chain, branch, corner, iref_a):
        """The model's If at a corner for a reference current into Mr."""
        points = chain.points(branch)
        low, high = chain.span(branch, corner)
        return _root(lambda i: points.bias(corner.name, i)["iref_a"] - iref_a, low, high,
                     f"If at {corner.name}", low * 1e-4)

    def currents(self, chain, branch, law, if_tt, ratios):
        """Drawn If at every corner at the nominal setting, from If at tt through the law."""
        points = chain.points(branch)
        iref_tt = points.bias("tt", if_tt / ratios.get("tt", 1.0))["iref_a"]
        found = {}
        for corner in self.corners:
            if corner.name == "tt":
                found["tt"] = if_tt
                continue
            wanted = iref_tt * law[corner.name].ratio
            found[corner.name] = (ratios.get(corner.name, 1.0)
                                  * self.mirror_if(chain, branch, corner, wanted))
        return found, iref_tt

    def drawn_currents(self, chain, branch, drawn, ratios):
        """Drawn If at every corner from the drawn generator: its law into the mirror."""
        law = self.law(drawn.rs_l_um)
        ratio = self.nominal_ratio(drawn)
        return {corner.name: ratios.get(corner.name, 1.0) * self.mirror_if(
            chain, branch, corner, law[corner.name].current_a * ratio) for corner in self.corners}

    def state(self, drawn, law, corrections, ratios, cf_units=None):
        key = (replace(drawn, rs_l_um=0.0),
               tuple(sorted((name, point.ratio) for name, point in law.items())),
               tuple(sorted(corrections.items())), tuple(sorted(ratios.items())),
               drawn.cf_units if cf_units is None else cf_units)
        if key not in self._states:
            self._states[key] = self._state(drawn, law, corrections, ratios, cf_units)
        return self._states[key]

    def _state(self, drawn, law, corrections, ratios, cf_units):
        chain = self.chain(drawn)
        chain.corrections = dict(corrections)
        branch = self.branch(drawn, cf_units)
        try:
            if_tt = self.nominal_tt(chain, branch)
            currents, iref_tt = self.currents(chain, branch, law, if_tt, ratios)
            nulls = {corner.name: self.cell_null(chain, branch, corner, currents[corner.name])
                     for corner in self.corners}
        except (ChainError, NetworkError, TableError, notch.NotchError) as error:
            raise CentringError(str(error)) from None
        return State(currents, iref_tt, {name: value.f_hz for name, value in nulls.items()},
                     {name: value.z.real for name, value in nulls.items()})

    # centring

    def best_count(self, drawn, law, corrections, ratios):
        """The Cf count of least worst-corner null error, and its state."""

        def middle(units):
            nulls = self.state(drawn, law, corrections, ratios, units).null_hz.values()
            return (max(nulls) + min(nulls)) / 2 - F_IMAGE_HZ

        continuous = _bracketed_root(middle, drawn.cf_units, "the Cf count that centres the "
                                     "null", 1e-3)
        states = {count: self.state(drawn, law, corrections, ratios, count)
                  for count in {max(1, math.floor(continuous)), max(1, math.ceil(continuous))}}
        count = min(sorted(states), key=lambda value: states[value].worst_hz())
        return count, states[count]

    def centre(self, drawn, corrections, ratios):
        """The Cf count and the generator's resistor that centre the null, with the legs kept.
        The unit is kept too while one step of it meets the step rule at every corner, and
        is chosen again by that rule where it does not."""
        for _ in range(UNIT_PASSES):
            proposal, state = self._centre_count(drawn, corrections, ratios)
            steps = self.steps(proposal, state, corrections)
            if max(abs(value) for value in steps.values()) <= self.step_limit_hz:
                return proposal, state
            side, units = self.unit_side(proposal, state, proposal.cf_units, corrections)
            drawn = replace(proposal, cf_unit_um=side, cf_units=units)
        raise CentringError(f"no Cf unit meets the step rule of {self.step_limit_hz / 1e6:.4g} "
                            f"MHz within {UNIT_PASSES} passes")

    def _centre_count(self, drawn, corrections, ratios):
        rs = drawn.rs_l_um
        for _ in range(GENERATOR_PASSES):
            count, state = self.best_count(drawn, self.law(rs), corrections, ratios)
            proposal = replace(drawn, cf_units=count, rs_l_um=rs)
            wanted = self.rs_for(state.iref_tt_a / self.nominal_ratio(proposal))
            if wanted == rs:
                return proposal, state
            rs = wanted
        raise CentringError(f"the generator's resistor does not settle in {GENERATOR_PASSES} "
                            "passes")

    def first(self):
        """The first drawn sizes: Mn in whole fingers, Cn in units the kit can draw, the Cf
        unit that meets the step rule, the legs and the resistor, centred in the model."""
        if self._first is None:
            self._first = self._drawn_first()
        return self._first

    def _drawn_first(self):
        mn, cf = self.first_cut["mn"], self.first_cut["cf"]
        finger = finger_um(mn)
        mn_ng = max(2, 2 * round(self.choice.mn_w_um / (2 * finger)))

        cn_f = notch.mim_capacitance(self.choice.cn_side_um, self.choice.cn_side_um, self.tt)
        cn_units = math.ceil(cn_f / notch.mim_capacitance(CN_UNIT_UM, CN_UNIT_UM, self.tt))
        cn_side = on_grid(side_for(cn_f / cn_units, self.tt))

        # Continuous centring on the first cut's unit
        default_rs = self.cell.r_l_um
        law = self.law(default_rs)
        reference = Drawn(mn_ng, cf["unit_w_um"], max(1, round(self.choice.cf_units)), cn_side,
                          cn_units, self.first_cut[GENERATOR]["unit"]["ng"], default_rs)

        def middle(units):
            nulls = self.state(reference, law, {}, {}, units).null_hz.values()
            return (max(nulls) + min(nulls)) / 2 - F_IMAGE_HZ

        count = _bracketed_root(middle, self.choice.cf_units, "the Cf that centres the null", 1e-3)
        state = self.state(reference, law, {}, {}, count)
        side, units = self.unit_side(reference, state, count, {})

        # Unit leg of the setting mirror, so that the core keeps the law's own current
        cell = self.first_cut[GENERATOR]
        core = self.law(default_rs)["tt"].current_a
        unit_ng = max(1, round(state.iref_tt_a / (output_units(cell, cell["nominal"]) * core)
                               * cell["md"]["w_um"] / finger_um(cell["unit"])))

        drawn = Drawn(mn_ng, side, units, cn_side, cn_units, unit_ng, default_rs)
        drawn, _ = self.centre(drawn, {}, {})
        return drawn

    def unit_side(self, drawn, state, count, corrections):
        """The largest Cf unit on the grid whose one step moves the null by at most the step
        limit at every corner, for the Cf of count units of drawn, and its count."""
        total_f = count * notch.mim_capacitance(drawn.cf_unit_um, drawn.cf_unit_um, self.tt)
        slopes = self.slopes(drawn, state, count, corrections)
        least = math.ceil(max(abs(value) for value in slopes.values()) / self.step_limit_hz)
        side = down_to_grid(side_for(total_f / least, self.tt))
        if not CF_UNIT_UM[0] <= side <= CF_UNIT_UM[1]:
            raise CentringError(f"the Cf unit of the step rule is {side:g} um, outside "
                                f"{CF_UNIT_UM[0]:g} to {CF_UNIT_UM[1]:g} um")
        return side, round(total_f / notch.mim_capacitance(side, side, self.tt))

    def steps(self, drawn, state, corrections):
        """The null's move for one more Cf unit at each corner's current, Hz."""
        chain = self.chain(drawn)
        chain.corrections = dict(corrections)
        found = {}
        for corner in self.corners:
            current = state.if_a[corner.name]
            now, more = (self.cell_null(chain, self.branch(drawn, drawn.cf_units + extra), corner,
                                        current).f_hz for extra in (0, 1))
            found[corner.name] = more - now
        return found

    def slopes(self, drawn, state, count, corrections):
        """The null's change for a relative change of Cf, Hz, at each corner's current."""
        chain = self.chain(drawn)
        chain.corrections = dict(corrections)
        found = {}
        for corner in self.corners:
            current = state.if_a[corner.name]
            high, low = (
                self.cell_null(chain, self.branch(drawn, count * (1 + sign * SENSITIVITY_STEP)),
                               corner, current).f_hz for sign in (1, -1))
            found[corner.name] = (high - low) / (2 * SENSITIVITY_STEP)
        return found

    # figures of a drawn state

    def _remembered(self, kind, key, compute):
        """A figure of the model, solved once for each set of its inputs."""
        key = (kind, *key)
        if key not in self._memo:
            self._memo[key] = compute()
        return self._memo[key]

    def predict(self, drawn, corrections, ratios, drift=True):
        key = (drawn, tuple(sorted(corrections.items())), tuple(sorted(ratios.items())), drift)
        return self._remembered("predict", key,
                                lambda: self._predict(drawn, corrections, ratios, drift))

    def _predict(self, drawn, corrections, ratios, drift):
        chain = self.chain(drawn)
        chain.corrections = dict(corrections)
        branch = self.branch(drawn)
        try:
            currents = self.drawn_currents(chain, branch, drawn, ratios)
            nulls, steps, rejection = {}, {}, {}
            for corner in self.corners:
                current = currents[corner.name]
                nulls[corner.name] = self.cell_null(chain, branch, corner, current)
                more = self.cell_null(chain, self.branch(drawn, drawn.cf_units + 1), corner, current)
                steps[corner.name] = more.f_hz - nulls[corner.name].f_hz
                network = chain.network(branch, corner, current, CASE)
                rejection[corner.name] = chain.rejection_db(network)
            drifts = self.drift(chain, branch, currents) if drift else {}
        except (ChainError, NetworkError, TableError, notch.NotchError) as error:
            raise CentringError(str(error)) from None
        return Prediction(currents, {name: value.f_hz for name, value in nulls.items()},
                          {name: value.z.real for name, value in nulls.items()}, rejection,
                          steps, drifts)

    def drift(self, chain, branch, currents):
        """The null's move from tt at every other corner, term by term: each term of the
        corner put into the tt notch alone."""
        def elements(corner):
            found = chain.notch_elements(branch, corner, currents[corner.name], CASE)
            return {element[1]: element for element in found + chain.cn_elements(branch, corner)}

        def null_of(mixed):
            return self._extreme(lambda f: impedance(list(mixed.values()), f)).f_hz

        base = elements(self.tt)
        base_hz = null_of(base)
        found = {}
        for corner in self.corners:
            if corner.name == "tt":
                continue
            other = elements(corner)
            terms = {}
            for term, names in DRIFT_TERMS.items():
                mixed = dict(base)
                for name in names:
                    mixed.pop(name, None)
                    if name in other:
                        mixed[name] = other[name]
                if term == "spiral":
                    mixed["lf"] = _with_correction(mixed["lf"], base["lf"])
                elif term == "drawn":
                    mixed["lf"] = _with_correction(base["lf"], other["lf"])
                terms[term] = null_of(mixed) - base_hz
            terms["total"] = null_of(other) - base_hz
            found[corner.name] = terms
        return found

    # stability and supply

    def stability(self, drawn, corrections, currents):
        """If_osc in every case of the maximum setting and at the metal's ceiling, and the
        notch's supply at the maximum; a closed range is an error. The supply is reported
        against the search's budget, which holds a reserve of the design file's until the
        bias network is drawn."""
        key = (drawn, tuple(sorted(corrections.items())), tuple(sorted(currents.items())))
        return self._remembered("stability", key,
                                lambda: self._stability(drawn, corrections, currents))

    def _stability(self, drawn, corrections, currents):
        chain = self.chain(drawn)
        chain.corrections = dict(corrections)
        branch = self.branch(drawn)
        search = bias_search.Search(chain, self.search.laws, self.corners, self.search.cores,
                                    self.search.budget_a)
        judgement = bias_search.Judgement(self.levers, branch, dict(currents))
        try:
            items = bias_search.stability(search, judgement)
            supply = {}
            law = self.law(drawn.rs_l_um)
            points = chain.points(branch)
            for corner in self.corners:
                maximum = search.maximum(currents[corner.name])
                supply[corner.name] = (maximum + points.bias(corner.name, maximum)["iref_a"]
                                       + 2 * law[corner.name].current_a)
        except (ChainError, NetworkError, TableError, notch.NotchError) as error:
            raise CentringError(str(error)) from None
        closed = [item for item in items if item.binding and item.if_osc_a is not None
                  and item.margin < 1 / bias_search.OSC_MARGIN - 1]
        if closed:
            item = closed[0]
            raise CentringError(f"the setting's range closes: {item.label} rings at "
                                f"{item.if_osc_a * 1e3:.4g} mA (setting {item.setting:.2f}), "
                                f"within {1 / bias_search.OSC_MARGIN - 1:.0%} of the maximum "
                                f"{item.if_maximum_a * 1e3:.4g} mA")
        return items, supply

    # correction

    def fit(self, drawn, corner, measured, start=NO_CORRECTION):
        """The gate capacitance and series resistance that put the model's null of the cell
        on the drawn one at the drawn current."""
        # The wiring that a chain carries changes the fit, so it is part of the key
        key = (drawn, corner.name, measured, start, self.chain(drawn).wiring)
        return self._remembered("fit", key, lambda: self._fit(drawn, corner, measured, start))

    def _fit(self, drawn, corner, measured, start):
        chain = self.chain(drawn)
        branch = self.branch(drawn)
        saved = dict(chain.corrections)

        def residual(values):
            chain.corrections[corner.name] = Correction(*values)
            found = self.cell_null(chain, branch, corner, measured.if_a)
            return np.array([(found.f_hz - measured.f_hz) / 1e6, found.z.real - measured.r_ohm])

        values = np.array([start.c_gate_f, start.r_series_ohm])
        try:
            for _ in range(FIT_STEPS):
                now = residual(values)
                if abs(now[0]) * 1e6 < FIT_TOLERANCE_HZ and abs(now[1]) < FIT_TOLERANCE_OHM:
                    return Correction(*map(float, values))
                jacobian = np.empty((2, 2))
                for k, delta in enumerate(FIT_DELTA):
                    moved = values.copy()
                    moved[k] += delta
                    jacobian[:, k] = (residual(moved) - now) / delta
                values = values - np.linalg.solve(jacobian, now)
        except (np.linalg.LinAlgError, ChainError, NetworkError, TableError,
                notch.NotchError) as error:
            raise CentringError(f"{corner.name}: the correction cannot be fitted ({error})") from None
        finally:
            chain.corrections = saved
        raise CentringError(f"{corner.name}: the correction does not settle in {FIT_STEPS} steps")

    def ratios(self, drawn, measured, corrections):
        """Drawn If over the model's at every corner, for the drawn generator."""
        chain = self.chain(drawn)
        chain.corrections = dict(corrections)
        model = self.drawn_currents(chain, self.branch(drawn), drawn, {})
        return {name: measured[name].if_a / model[name] for name in model}


DRIFT_TERMS = {
    "mim": ("rcf", "cf", "rcn", "cn"),  # Cf and Cn at the corner's MIM corner and temperature
    "devices": ("mn", "mt", "mr", "iref"),  # process, temperature and the corner's current
    "spiral": ("lf", "lfx", "lfg", "rlf"),  # the loss of Lf at the corner's temperature
    "drawn": ("cdrawn",),  # the drawn notch's correction
}


def _with_correction(element, source):
    """The element lf with the drawn correction of another."""
    kind, name, nodes, values = element
    return (kind, name, nodes, (values[0], values[1], source[3][2]))


def _drawn_mirror(design_path, first_cut):
    """Mt of the drawn notch: the first cut's Mr times the design file's mirror ratio."""
    entries = load_toml(design_path, CentringError).get("centring")
    ratio = entries.get("mirror_ratio") if isinstance(entries, dict) else None
    if not (isinstance(ratio, int) and not isinstance(ratio, bool) and ratio >= 1):
        raise CentringError(f"{design_path}: [centring] mirror_ratio must be a whole number of "
                            f"1 or more, got {ratio!r}")
    mr = first_cut["mr"]
    return dict(mr, w_um=ratio * mr["w_um"], ng=ratio * mr["ng"])


def side_for(capacitance_f, corner):
    """Side of a square cap_cmim of a capacitance at a corner, um."""
    area = notch.MIM_AREA_F_UM2[corner.cap]
    perimeter = 4 * notch.MIM_PERIMETER_F_UM
    delta = corner.temp - notch.MIM_TNOM
    plain = capacitance_f / (1 + notch.MIM_TC[0] * delta + notch.MIM_TC[1] * delta ** 2)
    return (-perimeter + math.sqrt(perimeter ** 2 + 4 * area * plain)) / (2 * area)


# LOOP

def settled(proposal, drawn, model):
    if (proposal.cf_units, proposal.cf_unit_um) != (drawn.cf_units, drawn.cf_unit_um):
        return False
    new, old = (model.law(item.rs_l_um)["tt"].current_a for item in (proposal, drawn))
    return abs(new / old - 1) <= CORE_SETTLE


def inside(window_hz, f_hz):
    return window_hz[0] <= f_hz <= window_hz[1]


def _round_line(number, drawn, measured):
    nulls = ", ".join(f"{name} {value.f_hz / 1e6:.1f}" for name, value in measured.items())
    return f"round {number} (Cf {drawn.cf_units} units of {drawn.cf_unit_um:g} um, rs " \
           f"{drawn.rs_l_um:g} um): {nulls} MHz"


def _rounds_text(done):
    return "; ".join(_round_line(item.number, item.drawn, item.measured) for item in done)


def run(model, build_and_measure, rounds=ROUNDS, report=print):
    """Draw, measure and correct until the Cf count and the current settle. Ends in an
    error, with each round's drawn nulls, when they do not settle within the count or the
    settled null at tt lies outside the window."""
    drawn = model.first()
    corrections = {corner.name: NO_CORRECTION for corner in model.corners}
    ratios = {corner.name: 1.0 for corner in model.corners}
    done = []
    for number in range(1, rounds + 1):
        predicted = model.predict(drawn, corrections, ratios, drift=False)
        measured = build_and_measure(number, model.sizes_text(drawn))
        missing = [corner.name for corner in model.corners if corner.name not in measured]
        if missing:
            raise CentringError(f"round {number}: no drawn null at {', '.join(missing)}")
        for name, value in measured.items():
            if not (all(math.isfinite(item) for item in (value.f_hz, value.r_ohm, value.if_a))
                    and value.f_hz > 0 and value.if_a > 0):
                raise CentringError(f"round {number}: the drawn null at {name} is not a finite "
                                    f"positive frequency and current ({value})")
        fitted = {corner.name: model.fit(drawn, corner, measured[corner.name],
                                         corrections[corner.name]) for corner in model.corners}
        new_ratios = model.ratios(drawn, measured, fitted)
        for name, ratio in new_ratios.items():
            if abs(ratio - 1) > CURRENT_LIMIT:
                raise CentringError(
                    f"round {number}: the drawn If at {name} is {ratio:.4f} of what the "
                    f"generator's law gives, beyond {CURRENT_LIMIT:.0%}, so a mirror of the "
                    f"generator or of the core leaves saturation there; "
                    + "; ".join(filter(None, [_rounds_text(done),
                                              _round_line(number, drawn, measured)])))
        proposal, _ = model.centre(drawn, fitted, new_ratios)
        drawn_figures = model.predict(drawn, fitted, new_ratios, drift=False)
        entry = Round(number, drawn, predicted, measured, fitted, new_ratios, proposal,
                      settled(proposal, drawn, model), drawn_figures.rejection_db)
        done.append(entry)
        report(_round_line(number, drawn, measured))
        prediction = model.predict(proposal, fitted, new_ratios, drift=False)
        model.stability(proposal, fitted, prediction.if_a)
        if entry.settled:
            tt = measured[model.tt.name].f_hz
            if not inside(model.window_hz, tt):
                raise CentringError(
                    f"the settled null at tt lies at {tt / 1e6:.1f} MHz, outside "
                    f"{model.window_hz[0] / 1e6:g} to {model.window_hz[1] / 1e6:g} MHz; "
                    + _rounds_text(done))
            final = model.predict(drawn, fitted, new_ratios)
            items, supply = model.stability(drawn, fitted, final.if_a)
            return Result(done, drawn, final, items, supply)
        corrections, ratios, drawn = fitted, new_ratios, proposal
    raise CentringError(f"the correction does not settle within a count of {rounds} "
                        f"round{'' if rounds == 1 else 's'}; "
                        + _rounds_text(done))


# OUTPUT

def _number(value):
    return "nan" if value is None or not math.isfinite(value) else f"{value:.10g}"


def render_sizes(first_cut, mt, lf, lf_nh, drawn, core_a, nominal_ratio, generator_cell,
                 stage1=None):
    """design/sizes.toml of a drawn notch, and of the sized stage 1 where it is given."""
    mn = dict(first_cut["mn"], w_um=drawn.mn_ng * finger_um(first_cut["mn"]), ng=drawn.mn_ng)
    # The reference follows from the core current as written, so that the two agree exactly
    core_ua = float(f"{core_a * 1e6:.6g}")
    iref_ma = core_ua * nominal_ratio * 1e-3
    if_ma = iref_ma * mt["w_um"] / first_cut["mr"]["w_um"]
    tables = [
        ("notch_core.mn", mn), ("notch_core.mr", first_cut["mr"]), ("notch_core.mt", mt),
        ("notch_core.cf", {"unit_w_um": drawn.cf_unit_um, "unit_l_um": drawn.cf_unit_um,
                           "units": drawn.cf_units}),
        ("notch_core.bias", {"if_ma": if_ma, "iref_ma": iref_ma}),
        ("notch.lf", {**lf, "l_nh": lf_nh}),
        ("notch.cn", {"w_um": drawn.cn_side_um, "l_um": drawn.cn_side_um, "units": drawn.cn_units}),
    ]
    cell = generator_cell
    tables.append((GENERATOR, {"law": cell["law"], "core_ua": core_ua,
                               "nominal": cell["nominal"], "maximum": cell["maximum"]}))
    for name in ("ma", "mb", "rs", "mc", "md", "unit", "switch", "legs", "ms1", "ms2", "ms3"):
        entries = dict(cell[name])
        if name == "rs":
            entries["l_um"] = drawn.rs_l_um
        tables.append((f"{GENERATOR}.{name}", entries))
    if stage1 is not None:
        tables += [(f"stage1.{name}", stage1[name]) for name in STAGE1_SECTIONS]

    lines = ["# Generated by `hootir centre` (make centre) from the first cut in design/irlna.toml,",
             "# the choice in design/notch_bias.toml and the drawn notch's rounds in",
             "# design/centring.toml, and stage 1 by hootir.stage1 from the design file and the",
             "# tables. Do not edit.",
             'kit = "ihp-sg13g2"', f'origin = "{ORIGIN}"']
    for name, entries in tables:
        lines += ["", f"[{name}]"]
        lines += [f"{key} = {_value(value)}" for key, value in entries.items()]
    return "\n".join(lines) + "\n"


STAGE1_SECTIONS = ("m1", "m1c", "cex", "cblock", "lg", "ls", "ld1", "rb", "bias")


def _value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, list):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    return f"{value:.10g}"


DRAWN_KEYS = ("mn_ng", "cf_unit_um", "cf_units", "cn_side_um", "cn_units", "unit_ng", "rs_l_um")


def _drawn_lines(drawn):
    return [f"{key} = {_value(getattr(drawn, key))}" for key in DRAWN_KEYS]


def render(result, model):
    """design/centring.toml: the rounds with their drawn nulls and corrections, and the
    figures of the drawn notch."""
    lines = ["# Generated by `hootir centre` (make centre) from design/irlna.toml,",
             "# design/notch_bias.toml, the tables, the committed spiral solves and one",
             "# extraction and ngspice .ac run of the drawn notch at each corner a round.",
             "# Do not edit.",
             'kit = "ihp-sg13g2"', f'origin = "{ORIGIN}"', f'inputs = "{result.inputs}"',
             f"window_mhz = [{_number(model.window_hz[0] / 1e6)}, "
             f"{_number(model.window_hz[1] / 1e6)}]",
             f"step_limit_mhz = {_number(model.step_limit_hz / 1e6)}",
             f"budget_ma = {_number(model.search.budget_a * 1e3)}  # of the notch at the maximum",
             f"rounds = {len(result.rounds)}", "", "[drawn]"] + _drawn_lines(result.drawn)
    prediction = result.prediction
    for corner in model.corners:
        name = corner.name
        null = prediction.null_hz[name]
        lines += ["", f"[corner.{name}]",
                  f"if_nominal_ma = {_number(prediction.if_a[name] * 1e3)}",
                  f"null_mhz = {_number(null / 1e6)}",
                  f"error_mhz = {_number((null - F_IMAGE_HZ) / 1e6)}",
                  f"r_null_ohm = {_number(prediction.r_ohm[name])}",
                  f"rejection_db = {_number(prediction.rejection_db[name])}",
                  f"step_mhz = {_number(prediction.step_hz[name] / 1e6)}",
                  f"supply_maximum_ma = {_number(result.supply_a[name] * 1e3)}"]
        for term, value in prediction.drift_hz.get(name, {}).items():
            lines.append(f"drift_{term}_mhz = {_number(value / 1e6)}")
    lines += bias_search.stability_lines(result.stability, _number)
    for entry in result.rounds:
        lines += ["", "[[round]]", f"number = {entry.number}", f"settled = "
                  f"{'true' if entry.settled else 'false'}"] + _drawn_lines(entry.drawn)
        for corner in model.corners:
            name = corner.name
            measured, correction = entry.measured[name], entry.corrections[name]
            lines += ["", f"[round.corner.{name}]",
                      f"predicted_mhz = {_number(entry.predicted.null_hz[name] / 1e6)}",
                      f"predicted_ohm = {_number(entry.predicted.r_ohm[name])}",
                      f"predicted_if_ma = {_number(entry.predicted.if_a[name] * 1e3)}",
                      f"predicted_rejection_db = {_number(entry.predicted.rejection_db[name])}",
                      f"drawn_mhz = {_number(measured.f_hz / 1e6)}",
                      f"drawn_ohm = {_number(measured.r_ohm)}",
                      f"drawn_if_ma = {_number(measured.if_a * 1e3)}",
                      f"drawn_rejection_db = {_number(entry.rejection_db[name])}",
                      f"c_gate_ff = {_number(correction.c_gate_f * 1e15)}",
                      f"r_series_ohm = {_number(correction.r_series_ohm)}",
                      f"current_ratio = {_number(entry.ratios[name])}"]
    return "\n".join(lines) + "\n"


def report(result, model):
    """Lines that `hootir centre` prints after the rounds."""
    drawn, prediction = result.drawn, result.prediction
    lines = [f"drawn: Mn {drawn.mn_ng} fingers ({model.mn_w_um(drawn):g} um), Cf {drawn.cf_units} "
             f"units of {drawn.cf_unit_um:g} um, Cn {drawn.cn_units} of {drawn.cn_side_um:g} um, "
             f"unit leg {drawn.unit_ng} fingers, rs {drawn.rs_l_um:g} um"]
    for corner in model.corners:
        name = corner.name
        drift = ", ".join(f"{term} {value / 1e6:+.1f}"
                          for term, value in prediction.drift_hz.get(name, {}).items())
        lines.append(f"  {name}: If {prediction.if_a[name] * 1e3:.4f} mA, null "
                     f"{prediction.null_hz[name] / 1e6:.1f} MHz "
                     f"({(prediction.null_hz[name] - F_IMAGE_HZ) / 1e6:+.1f}), R "
                     f"{prediction.r_ohm[name]:+.2f} ohm, rejection "
                     f"{prediction.rejection_db[name]:.1f} dB, one unit "
                     f"{prediction.step_hz[name] / 1e6:+.1f} MHz"
                     + (f"; drift from tt {drift} MHz" if drift else ""))
    budget = model.search.budget_a
    for name, value in result.supply_a.items():
        lines.append(f"  {name}: the notch draws {value * 1e3:.4f} mA at the maximum setting"
                     + (f", over the search's budget of {budget * 1e3:.3g} mA" if value > budget
                        else f", within the search's budget of {budget * 1e3:.3g} mA"))
    for item in result.stability:
        osc = "none in the tables' range" if item.if_osc_a is None else (
            f"If_osc {item.if_osc_a * 1e3:.4f} mA (setting {item.setting:.1f}), "
            f"{item.margin:+.1%} over the maximum")
        lines.append(f"  {item.label}: maximum {item.if_maximum_a * 1e3:.4f} mA, {osc}")
    return lines


# CHECK

def drawn_of(entries, where):
    try:
        return Drawn(int(entries["mn_ng"]), float(entries["cf_unit_um"]), int(entries["cf_units"]),
                     float(entries["cn_side_um"]), int(entries["cn_units"]),
                     int(entries["unit_ng"]), float(entries["rs_l_um"]))
    except (KeyError, TypeError, ValueError) as error:
        raise CentringError(f"{where}: cannot read the drawn sizes ({error})") from None


def read_rounds(path):
    """The committed record's drawn sizes and the drawn nulls of every round."""
    data = load_toml(path, CentringError)
    rounds = data.get("round")
    if not isinstance(rounds, list) or not rounds:
        raise CentringError(f"{path}: no [[round]] entries")
    found = []
    for entry in rounds:
        where = f"{path}: round {entry.get('number')!r}"
        drawn = drawn_of(entry, where)
        try:
            measured = {name: Measured(float(values["drawn_mhz"]) * 1e6, float(values["drawn_ohm"]),
                                       float(values["drawn_if_ma"]) * 1e-3)
                        for name, values in entry["corner"].items()}
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise CentringError(f"{where}: cannot read the drawn nulls ({error})") from None
        found.append((drawn, measured))
    return data, found


def check(path, sizes_path, model, inputs):
    """Every way in which the committed centring no longer follows from its inputs: a changed
    input, a round that the recorded drawn nulls no longer lead to, a figure that moved, or
    sizes that are not the drawn ones."""
    data, recorded = read_rounds(path)
    problems = []
    if data.get("inputs") != inputs:
        problems.append("the design file, the choice or the spiral solves changed since the "
                        "centring")

    def replay(number, text):
        if number > len(recorded):
            raise CentringError(f"the centring now needs round {number}, which the file lacks")
        drawn, measured = recorded[number - 1]
        if model.sizes_text(drawn) != text:
            problems.append(f"round {number} now draws other sizes than the file's")
        return measured

    try:
        result = run(model, replay, report=lambda line: None)
    except CentringError as error:
        return problems + [f"the centring no longer closes on the recorded nulls: {error}"]
    if len(result.rounds) != len(recorded):
        problems.append(f"the centring now settles after {len(result.rounds)} rounds, the file "
                        f"has {len(recorded)}")
    if result.drawn != drawn_of(data.get("drawn", {}), f"{path}: [drawn]"):
        problems.append(f"the drawn sizes are now {result.drawn}, the file has {data.get('drawn')}")
    corners = data.get("corner", {})
    for name, null in result.prediction.null_hz.items():
        written = corners.get(name, {}) if isinstance(corners, dict) else {}
        for key, found, tolerance, relative in (
                ("null_mhz", null / 1e6, CHECK_NULL_HZ / 1e6, False),
                ("rejection_db", result.prediction.rejection_db[name], CHECK_REJECTION_DB, False),
                ("if_nominal_ma", result.prediction.if_a[name] * 1e3, CHECK_RELATIVE, True)):
            value = written.get(key)
            limit = tolerance * abs(value) if relative and value else tolerance
            if not isinstance(value, (int, float)) or abs(found - value) > limit:
                problems.append(f"{name} {key} is {found:.6g}, the file has {value!r}")
    try:
        text = Path(sizes_path).read_text(encoding="utf-8")
    except OSError as error:
        raise CentringError(f"{sizes_path}: cannot be read ({error.strerror or error})") from None
    if text != model.sizes_text(result.drawn):
        problems.append(f"{sizes_path} is not the drawn sizes of the centring")
    return problems


# BUILD

def build(design_path, choice_path, device_tables, limits_path, config_path, capacitances):
    search, _ = bias_search.build(design_path, device_tables, limits_path, capacitances)
    corners = search.corners
    return Centring(search, design_path, choice_path, device_tables, corners,
                    read_window(config_path))
