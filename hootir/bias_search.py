import hashlib
import itertools
import math
import multiprocessing
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from hootir import generator, inductor, notch, stage1
from hootir.network import NetworkError
from hootir.nodex import (Branch, Case, Chain, ChainError, F_IMAGE_HZ, F_WANTED_HZ, PeakOutside,
                          read_design)
from hootir.sizes import SizesError, read_first_cut
from hootir.tables import TableError, load_toml

# RULES
REJECTION_DB = 20.0  # the specification's image_rejection row
OSC_MARGIN = 0.8  # the maximum setting at most this times the oscillation current
FRACTION_LIMIT = 1.5  # of the loss cancelled at tt; above 1 the nominal setting overcancels

# SETTING MIRROR
# If = unit x (FIXED_UNITS + nset), so the setting trims -33 % to +25 % about nset = 4
FIXED_UNITS = 8
NOMINAL_SETTING = 4
MAXIMUM_SETTING = 7

# SOLVER LIMITS
NULL_WINDOW_HZ = (2.5e9, 7.0e9)
NULL_POINTS = 181
STEPS = 40  # of every bracketed root
WIDTH_SPAN = (0.3, 3.0)  # of Mn, times the first cut's width, for the centring
CN_SPAN_UM = (4.0, 80.0)  # side of Cn
CN_SCAN_POINTS = 16


class SearchError(Exception):
    """A search that cannot run, or that no candidate passes."""


class NullOutside(SearchError):
    """A null at an end of the window; above tells which end."""

    def __init__(self, message, above):
        super().__init__(message)
        self.above = above


def _root(function, low, high, what, xtol):
    try:
        value, result = brentq(function, low, high, xtol=xtol, maxiter=STEPS, full_output=True,
                               disp=False)
    except ValueError:
        raise SearchError(f"{what}: no root between {low:.4g} and {high:.4g}") from None
    if not result.converged:
        raise SearchError(f"{what}: not settled within {STEPS} steps")
    return float(value)


# GRID

GRID_KEYS = ("laws", "r_lf_ohm", "r_cn_ohm", "ls2_ph", "fraction", "lf_nh", "ratio")


@dataclass(frozen=True)
class Grid:
    laws: tuple
    r_lf_ohm: tuple
    r_cn_ohm: tuple
    ls2_ph: tuple
    fraction: tuple  # of the loss cancelled at tt at the nominal setting
    lf_nh: tuple
    ratio: tuple  # Cf over the gate capacitance of Mn

    def count(self):
        return math.prod(len(getattr(self, key)) for key in GRID_KEYS)


def read_grid(path, known_laws):
    path = Path(path)
    entries = load_toml(path, SearchError).get("bias_search")
    if not isinstance(entries, dict):
        raise SearchError(f"{path}: no [bias_search] table")
    unknown = sorted(set(entries) - set(GRID_KEYS) - {"supply_reserve_ma"})
    if unknown:
        raise SearchError(f"{path}: [bias_search] has unknown keys {', '.join(unknown)}")
    values = {}
    for key in GRID_KEYS:
        items = entries.get(key)
        if not isinstance(items, list) or not items:
            raise SearchError(f"{path}: [bias_search] {key} must be a list that is not empty")
        if key == "laws":
            wrong = [item for item in items if item not in known_laws]
            if wrong:
                raise SearchError(f"{path}: unknown laws {wrong} (known: {', '.join(known_laws)})")
            values[key] = tuple(items)
            continue
        for item in items:
            if not (isinstance(item, (int, float)) and not isinstance(item, bool)
                    and math.isfinite(item) and item >= 0):
                raise SearchError(f"{path}: [bias_search] {key} holds {item!r}, not a number of "
                                  "0 or more")
        values[key] = tuple(float(item) for item in items)
    for key in ("fraction", "lf_nh", "ratio"):
        if min(values[key]) <= 0:
            raise SearchError(f"{path}: [bias_search] {key} must be greater than 0")
    if max(values["fraction"]) > FRACTION_LIMIT:
        raise SearchError(f"{path}: [bias_search] a fraction of the loss is at most "
                          f"{FRACTION_LIMIT:g}")
    return Grid(**values)


# CANDIDATES

@dataclass(frozen=True)
class Levers:
    law: str
    r_lf_ohm: float
    r_cn_ohm: float
    ls2_ph: float
    fraction: float
    lf_nh: float
    ratio: float


@dataclass
class Judgement:
    levers: Levers
    branch: Branch = None
    if_nominal_a: dict = field(default_factory=dict)  # corner: A
    null_hz: dict = field(default_factory=dict)
    rejection_db: dict = field(default_factory=dict)
    stable: dict = field(default_factory=dict)  # case label: stable at If_max / OSC_MARGIN
    supply_a: dict = field(default_factory=dict)  # corner: the notch's draw at the maximum
    budget_a: float = math.inf
    s21_db: float = math.nan  # gain at the band at tt, dB of A/V
    nf_db: float = math.nan
    cost_db: float = math.nan
    error: str = ""

    @property
    def passed(self):
        return (not self.error and min(self.rejection_db.values()) >= REJECTION_DB
                and all(self.stable.values())
                and all(value <= self.budget_a for value in self.supply_a.values()))

    def shortfall(self):
        """How far a candidate misses: failed stability cases and corners over the supply
        budget, then the rejection short of the row, in dB."""
        if self.error:
            return (math.inf, math.inf)
        failed = (sum(not value for value in self.stable.values())
                  + sum(value > self.budget_a for value in self.supply_a.values()))
        return (failed, max(REJECTION_DB - min(self.rejection_db.values()), 0.0))


def least_cost(judgements):
    """The passing candidate of least cost; of equal costs, the first in the grid."""
    passing = [judgement for judgement in judgements if judgement.passed]
    if not passing:
        return None
    return min(passing, key=lambda judgement: judgement.cost_db)


def best_failing(judgements):
    return min(judgements, key=lambda judgement: judgement.shortfall())


class Search:
    """The bias search on a chain: the law of the generator and the levers of the loop."""

    def __init__(self, chain, laws, corners, cores=None, budget_a=math.inf):
        self.chain = chain
        self.laws = laws  # law: {corner name: current over tt}
        self.cores = cores or {}  # law: {corner name: supply current of the generator itself}
        self.budget_a = budget_a  # of the notch at the maximum setting
        self.corners = list(corners)
        self.tt = next((corner for corner in self.corners if corner.name == "tt"), None)
        if self.tt is None:
            raise SearchError("the corners hold no tt")
        sizes = chain.sizes
        self.unit_f = notch.mim_capacitance(sizes["cf"]["unit_w_um"], sizes["cf"]["unit_l_um"],
                                            self.tt)
        base = chain.points(Branch({}, sizes["mn"]["w_um"], 1.0, 1.0))
        reference = base.bias("tt", sizes["bias"]["if_ma"] * 1e-3)["mn"]
        self.cgg_per_um = reference["cgg"] / reference["w_um"]
        self._spirals = {}
        self._centred = {}

    # branch

    def lf(self, lf_nh):
        if lf_nh not in self._spirals:
            family = self.chain.sizes["lf"]
            try:
                design = inductor.design(lf_nh * 1e-9, family["w_um"], family["s_um"], None)
            except inductor.InductorError as error:
                raise SearchError(f"Lf of {lf_nh:g} nH: {error}") from None
            shape = design.spiral
            self._spirals[lf_nh] = {"w_um": shape.width_um, "s_um": shape.space_um,
                                    "d_um": shape.inner_um, "turns": shape.turns}
        return self._spirals[lf_nh]

    def branch(self, levers, mn_w_um, cn_side_um=20.0):
        cf_units = levers.ratio * self.cgg_per_um * mn_w_um / self.unit_f
        return Branch(self.lf(levers.lf_nh), mn_w_um, cf_units, cn_side_um, levers.r_lf_ohm,
                      levers.r_cn_ohm, levers.ls2_ph)

    def null(self, branch, corner, if_a, case=Case(10.0)):
        """Least abs(Z) into the Lf end of the branch, with its impedance: a grid, then a
        parabola in abs(Z)^2 through the least point and its neighbours."""
        grid = np.linspace(*NULL_WINDOW_HZ, NULL_POINTS)
        z = self.chain.branch_impedance(branch, corner, if_a, case, grid)
        power = np.abs(z) ** 2
        k = int(np.argmin(power))
        if k in (0, NULL_POINTS - 1):
            raise NullOutside(f"{corner.name}: the null lies at an end of "
                              f"{NULL_WINDOW_HZ[0] / 1e9:g} to {NULL_WINDOW_HZ[1] / 1e9:g} GHz",
                              above=k > 0)
        step = grid[1] - grid[0]
        left, middle, right = power[k - 1:k + 2]
        bend = left - 2 * middle + right
        f_hz = grid[k] + (0.5 * step * (left - right) / bend if bend > 0 else 0.0)
        return f_hz, complex(self.chain.branch_impedance(branch, corner, if_a, case, [f_hz])[0])

    # currents

    def nominal_tt(self, branch, fraction):
        """If at tt that cancels the given fraction of the loss at the null."""
        low, high = self.chain.span(branch, self.tt)
        loss = self.null(branch, self.tt, low)[1].real

        def left(if_a):
            return self.null(branch, self.tt, if_a)[1].real - (1 - fraction) * loss

        if left(high) > 0:
            raise SearchError(f"no current up to {high * 1e3:.3g} mA cancels {fraction:.0%} of "
                              "the loss at tt")
        return _root(left, low, high, "the nominal If at tt", low * 1e-4)

    def currents(self, branch, law, if_tt):
        """If at every corner at one setting: the generator's law into the mirror Mr, Mt."""
        points = self.chain.points(branch)
        iref_tt = points.bias("tt", if_tt)["iref_a"]
        found = {}
        for corner in self.corners:
            if corner.name == "tt":
                found["tt"] = if_tt
                continue
            wanted = iref_tt * self.laws[law][corner.name]
            low, high = self.chain.span(branch, corner)
            found[corner.name] = _root(lambda i: points.bias(corner.name, i)["iref_a"] - wanted,
                                       low, high, f"If at {corner.name}", low * 1e-4)
        return found

    # centring

    def centred(self, levers):
        """Mn and Cf at the levers' ratio, scaled so that the nulls at the nominal setting lie
        evenly about the image: the least worst-corner null error."""
        key = (levers.law, levers.r_lf_ohm, levers.fraction, levers.lf_nh, levers.ratio)
        if key not in self._centred:
            reference = self.chain.sizes["mn"]["w_um"]

            def state(width):
                branch = self.branch(levers, width)
                if_tt = self.nominal_tt(branch, levers.fraction)
                currents = self.currents(branch, levers.law, if_tt)
                nulls = {name: self.null(branch, self._corner(name), current)[0]
                         for name, current in currents.items()}
                return branch, currents, nulls

            def middle(width):
                # A null outside the window still tells the side, which keeps the bracket
                try:
                    nulls = state(width)[2].values()
                except NullOutside as error:
                    return F_IMAGE_HZ if error.above else -F_IMAGE_HZ
                return (max(nulls) + min(nulls)) / 2 - F_IMAGE_HZ

            width = _root(middle, reference * WIDTH_SPAN[0], reference * WIDTH_SPAN[1],
                          "the width of Mn that centres the null", 1e-3)
            self._centred[key] = state(width)
        return self._centred[key]

    def _corner(self, name):
        return next(corner for corner in self.corners if corner.name == name)

    # node X

    def cn_side(self, branch, if_tt):
        """Side of Cn that puts the chain's peak at the band at tt. A larger Cn pulls the
        peak of node X down through the band, and the first such crossing is taken. Cn is
        set without the damping resistor in its series, which only widens the peak."""

        def offset(side):
            network = self.chain.network(replace(branch, cn_side_um=side, r_cn_ohm=0.0), self.tt,
                                         if_tt, Case(10.0))
            try:
                return self.chain.peak_hz(network) - F_WANTED_HZ
            except PeakOutside as error:
                return F_WANTED_HZ if error.above else -F_WANTED_HZ

        sides = np.geomspace(*CN_SPAN_UM, CN_SCAN_POINTS)
        values = [offset(side) for side in sides]
        for k in range(len(sides) - 1):
            if values[k] > 0 >= values[k + 1]:
                return _root(offset, sides[k], sides[k + 1], "the side of Cn", 0.01)
        raise SearchError(f"no side of Cn from {CN_SPAN_UM[0]:g} to {CN_SPAN_UM[1]:g} um puts "
                          f"the chain's peak at {F_WANTED_HZ / 1e9:g} GHz")

    # judging

    def cases(self):
        """The cases of the maximum setting: Q 10 at every corner, and Q 14 at the coldest
        corner's temperature at the coldest corner."""
        coldest = min(self.corners, key=lambda corner: corner.temp)
        found = [(corner, Case(10.0)) for corner in self.corners]
        found.append((coldest, Case(14.0, coldest.temp)))
        return found

    def clear(self, branch, corner, case, if_maximum):
        """Whether node X is still stable at the maximum setting's current over OSC_MARGIN.
        Node X rings at every current above its least oscillation current, so one solve
        there stands for the range below. A current past the tables cannot be judged and
        counts as ringing."""
        limit = if_maximum / OSC_MARGIN
        if limit > self.chain.span(branch, corner)[1]:
            return False
        return self.chain.growth(branch, corner, limit, case).real < 0

    def maximum(self, if_nominal):
        return if_nominal * (FIXED_UNITS + MAXIMUM_SETTING) / (FIXED_UNITS + NOMINAL_SETTING)

    def judge(self, levers):
        judgement = Judgement(levers)
        try:
            branch, currents, nulls = self.centred(levers)
            branch = replace(branch, r_cn_ohm=levers.r_cn_ohm, ls2_ph=levers.ls2_ph)
            branch = replace(branch, cn_side_um=self.cn_side(branch, currents["tt"]))
            judgement.branch = branch
            judgement.if_nominal_a = currents
            judgement.null_hz = nulls
            for corner in self.corners:
                network = self.chain.network(branch, corner, currents[corner.name], Case(10.0))
                judgement.rejection_db[corner.name] = self.chain.rejection_db(network)
            for corner, case in self.cases():
                judgement.stable[case.label(corner)] = self.clear(
                    branch, corner, case, self.maximum(currents[corner.name]))
            judgement.budget_a = self.budget_a
            points = self.chain.points(branch)
            for corner in self.corners:
                maximum = self.maximum(currents[corner.name])
                judgement.supply_a[corner.name] = (
                    maximum + points.bias(corner.name, maximum)["iref_a"]
                    + self.cores.get(levers.law, {}).get(corner.name, 0.0))
            network = self.chain.network(branch, self.tt, currents["tt"], Case(10.0))
            gain = abs(self.chain.gain(network, [F_WANTED_HZ])[0])
            judgement.s21_db = float(20 * math.log10(gain))
            noisy = self.chain.network(branch, self.tt, currents["tt"], Case(10.0), noise=True)
            judgement.nf_db = self.chain.noise_figure_db(noisy)
        except (SearchError, ChainError, TableError, NetworkError, notch.NotchError) as error:
            judgement.error = str(error)
        return judgement


def candidates(grid):
    for values in itertools.product(*(getattr(grid, key) for key in GRID_KEYS)):
        yield Levers(*values)


# RUN

BASELINE = {"r_lf_ohm": 0.0, "r_cn_ohm": 0.0, "ls2_ph": 0.0, "fraction": 1.0}


def baseline(search, grid):
    """The levers of the first cut's branch with no damping and the whole loss cancelled."""
    sizes = search.chain.sizes
    ratio = (sizes["cf"]["units"] * search.unit_f) / (search.cgg_per_um * sizes["mn"]["w_um"])
    return Levers(grid.laws[0], **BASELINE, lf_nh=sizes["lf"]["l_nh"], ratio=round(ratio, 3))


_FORKED = {}  # the search that forked workers inherit, since a chain does not pickle


def _judge_group(group):
    return [_FORKED["search"].judge(levers) for levers in group]


def judge_all(search, grid, jobs=1):
    """Every candidate of the grid, in the grid's order. Candidates that share a centring
    go to one worker, so that each centring is solved once."""
    groups = {}
    for levers in candidates(grid):
        key = (levers.law, levers.r_lf_ohm, levers.fraction, levers.lf_nh, levers.ratio)
        groups.setdefault(key, []).append(levers)
    _FORKED["search"] = search
    try:
        if jobs > 1:
            with multiprocessing.get_context("fork").Pool(jobs) as pool:
                results = pool.map(_judge_group, list(groups.values()), chunksize=1)
        else:
            results = [_judge_group(group) for group in groups.values()]
    finally:
        _FORKED.clear()
    found = {judgement.levers: judgement for result in results for judgement in result}
    return [found[levers] for levers in candidates(grid)]


def costed(judgements, reference):
    """Cost in dB of S21 lost and NF added at tt against the reference."""
    if reference.error:
        raise SearchError(f"the reference candidate cannot be judged: {reference.error}")
    for judgement in judgements:
        if not judgement.error:
            judgement.cost_db = ((reference.s21_db - judgement.s21_db)
                                 + (judgement.nf_db - reference.nf_db))
    return judgements


def lever_costs(search, pick, reference):
    """The cost of each lever of the pick: its cost less the cost with that lever back at
    the reference's value."""
    found = {}
    for name in ("r_lf_ohm", "r_cn_ohm", "ls2_ph", "fraction", "lf_nh", "ratio"):
        if getattr(pick.levers, name) == getattr(reference.levers, name):
            continue
        other = search.judge(replace(pick.levers, **{name: getattr(reference.levers, name)}))
        if other.error:
            found[name] = None
            continue
        costed([other], reference)
        found[name] = pick.cost_db - other.cost_db
    return found


@dataclass
class Stability:
    label: str
    corner: str
    if_osc_a: float  # None where no current in the tables' range rings
    ring_hz: float
    if_maximum_a: float
    binding: bool  # a case of the pass rule, not only reported

    @property
    def margin(self):
        """If_osc over the maximum setting's current, less 1."""
        return None if self.if_osc_a is None else self.if_osc_a / self.if_maximum_a - 1

    @property
    def setting(self):
        """The oscillation current in setting units: the nset that would draw it."""
        if self.if_osc_a is None:
            return None
        unit = self.if_maximum_a / (FIXED_UNITS + MAXIMUM_SETTING)
        return self.if_osc_a / unit - FIXED_UNITS


def stability(search, judgement):
    """If_osc of the pick in every case of the maximum setting, and at the metal's ceiling
    at the coldest corner's temperature at every corner."""
    coldest = min(corner.temp for corner in search.corners)
    cases = ([(corner, case, True) for corner, case in search.cases()]
             + [(corner, Case(10.0, coldest, ceiling=True), False) for corner in search.corners])
    found = []
    for corner, case, binding in cases:
        result = search.chain.if_osc(judgement.branch, corner, case)
        maximum = search.maximum(judgement.if_nominal_a[corner.name])
        found.append(Stability(case.label(corner), corner.name, result and result[0],
                               result and result[1], maximum, binding))
    return found


# OUTPUT

def _number(value):
    return "nan" if value is None or not math.isfinite(value) else f"{value:.6g}"


def render(result, search):
    """design/notch_bias.toml: the choice, its branch and settings, and its figures."""
    pick, reference = result["pick"], result["reference"]
    levers, branch = pick.levers, pick.branch
    points = search.chain.points(branch)
    lines = ["# Generated by `hootir bias-search` (make bias-search) from design/irlna.toml with",
             "# its first cut, the tables and the committed spiral solves. Do not edit.",
             'kit = "ihp-sg13g2"', 'origin = "hootir bias-search"',
             f'inputs = "{result["inputs"]}"',
             f"candidates = {result['count']}", f"passed = {result['passed']}", "",
             "[choice]", f'law = "{levers.law}"']
    lines += [f"{name} = {_number(getattr(levers, name))}" for name in GRID_KEYS[1:]]
    lines += ["", "[branch]", f"mn_w_um = {_number(branch.mn_w_um)}",
              f"cf_units = {_number(branch.cf_units)}",
              f"cn_side_um = {_number(branch.cn_side_um)}",
              "lf = {" + ", ".join(f"{key} = {_number(value)}" for key, value in branch.lf.items())
              + "}",
              "", "[setting]", f"fixed_units = {FIXED_UNITS}", f"nominal = {NOMINAL_SETTING}",
              f"maximum = {MAXIMUM_SETTING}",
              f"budget_ma = {_number(pick.budget_a * 1e3)}  # of the notch at the maximum",
              "", "[cost]", f"s21_db = {_number(pick.s21_db)}", f"nf_db = {_number(pick.nf_db)}",
              f"reference_s21_db = {_number(reference.s21_db)}",
              f"reference_nf_db = {_number(reference.nf_db)}",
              f"total_db = {_number(pick.cost_db)}"]
    lines += [f"{name}_db = {_number(value)}" for name, value in result["lever_costs"].items()
              if value is not None]
    for corner, current in pick.if_nominal_a.items():
        lines += ["", f"[corner.{corner}]", f"law = {_number(search.laws[levers.law][corner])}",
                  f"if_nominal_ma = {_number(current * 1e3)}",
                  f"if_maximum_ma = {_number(search.maximum(current) * 1e3)}",
                  f"iref_nominal_ma = {_number(points.bias(corner, current)['iref_a'] * 1e3)}",
                  f"supply_maximum_ma = {_number(pick.supply_a[corner] * 1e3)}",
                  f"null_mhz = {_number(pick.null_hz[corner] / 1e6)}",
                  f"rejection_db = {_number(pick.rejection_db[corner])}"]
    lines += stability_lines(result["stability"])
    return "\n".join(lines) + "\n"


def stability_lines(items, number=_number):
    """The [[stability]] entries of a committed file, one case each."""
    lines = []
    for item in items:
        lines += ["", "[[stability]]", f'case = "{item.label}"', f'corner = "{item.corner}"',
                  f"if_maximum_ma = {number(item.if_maximum_a * 1e3)}"]
        if item.if_osc_a is not None:
            lines += [f"if_osc_ma = {number(item.if_osc_a * 1e3)}",
                      f"ring_mhz = {number(item.ring_hz / 1e6)}",
                      f"osc_setting = {number(item.setting)}",
                      f"margin = {number(item.margin)}"]
    return lines


def summary(judgement):
    """One line of a candidate's figures."""
    levers = judgement.levers
    head = (f"{levers.law}, Rlf {levers.r_lf_ohm:g} ohm, Rcn {levers.r_cn_ohm:g} ohm, "
            f"Ls2 {levers.ls2_ph:g} pH, fraction {levers.fraction:g}, Lf {levers.lf_nh:g} nH, "
            f"Cf/Cgg {levers.ratio:g}")
    if judgement.error:
        return f"{head}: {judgement.error}"
    rejection = ", ".join(f"{name} {value:.1f}" for name, value in judgement.rejection_db.items())
    failed = [label for label, value in judgement.stable.items() if not value]
    over = [name for name, value in judgement.supply_a.items() if value > judgement.budget_a]
    return (f"{head}: rejection {rejection} dB; "
            + (f"rings below {OSC_MARGIN:g} of the maximum in {', '.join(failed)}; "
               if failed else "")
            + (f"draws more than {judgement.budget_a * 1e3:.3g} mA at the maximum at "
               f"{', '.join(over)}; " if over else "")
            + f"cost {judgement.cost_db:.2f} dB")


def run(search, grid, jobs=1):
    """Judge the grid and pick. Ends in an error that names the best candidate when none
    passes."""
    reference_levers = baseline(search, grid)
    reference = search.judge(reference_levers)
    judgements = costed(judge_all(search, grid, jobs), reference)
    pick = least_cost(judgements)
    if pick is None:
        best = best_failing(judgements)
        errors = sum(bool(judgement.error) for judgement in judgements)
        raise SearchError(f"none of {len(judgements)} candidates passes ({errors} could not be "
                          f"judged); the best is {summary(best)}")
    cases = stability(search, pick)
    for item in cases:
        # The pass rule solved one current; the scan must agree that nothing below rings
        if item.binding and item.if_osc_a is not None and item.margin < 1 / OSC_MARGIN - 1:
            raise SearchError(f"{summary(pick)}: rings at {item.if_osc_a * 1e3:.4g} mA in "
                              f"{item.label}, below the maximum over {OSC_MARGIN:g}")
    return {"pick": pick, "reference": reference, "judgements": judgements,
            "count": len(judgements), "passed": sum(j.passed for j in judgements),
            "lever_costs": lever_costs(search, pick, reference), "stability": cases}


# FILES

LEVER_RESISTOR_UM = (2.0, 10.0)  # w and l of the rppd whose corners the lever resistors follow


def build(design_path, device_tables, limits_path, capacitances):
    """The search and its grid from the design file with its first cut of the notch, the
    tables and the specification's corners."""
    design = read_design(design_path)
    try:
        sizes = read_first_cut(design_path)
    except SizesError as error:
        raise SearchError(str(error)) from None
    grid = read_grid(design_path, tuple(generator.DEFAULTS))
    try:
        resistors = generator.Resistors()
        corners = generator.read_corners(limits_path)
        rppd = {corner.name: resistors.resistance("rppd", *LEVER_RESISTOR_UM, corner)
                for corner in corners}
        laws, cores = {}, {}
        for law in grid.laws:
            points = generator.law(device_tables, corners, generator.DEFAULTS[law], resistors)
            laws[law] = {name: point.ratio for name, point in points.items()}
            # Ma and Mb each carry the core current; a fixed copy draws its reference once
            branches = 1 if generator.DEFAULTS[law].kind == "fixed" else 2
            cores[law] = {name: branches * point.current_a for name, point in points.items()}
    except generator.GeneratorError as error:
        raise SearchError(str(error)) from None
    if "tt" not in rppd:
        raise SearchError(f"{limits_path}: no corner tt")
    try:
        inputs = stage1.read_inputs(design_path, limits_path)
        tt = next(corner for corner in corners if corner.name == "tt")
        sized = stage1.Sizer(inputs, device_tables.corner("tt"), tt, capacitances,
                             resistors).size()
    except (stage1.Stage1Error, TableError) as error:
        raise SearchError(f"stage 1: {error}") from None
    chain = Chain(device_tables, design, sizes, corners, capacitances,
                  lambda corner: rppd[corner.name] / rppd["tt"], sized.sizes)
    return Search(chain, laws, corners, cores, budget(limits_path, design, design_path)), grid


def budget(limits_path, design, design_path):
    """What the notch may draw at the maximum setting: the specification's supply limit less
    the drain currents of the stages and the reserve that the design file keeps for the
    bias network."""
    rows = [row for row in load_toml(limits_path, SearchError).get("spec", [])
            if isinstance(row, dict) and row.get("name") == "supply_current"]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)):
        raise SearchError(f"{limits_path}: no supply_current row with a max")
    reserve = load_toml(design_path, SearchError).get("bias_search", {}).get("supply_reserve_ma")
    if not (isinstance(reserve, (int, float)) and not isinstance(reserve, bool)
            and math.isfinite(reserve) and reserve >= 0):
        raise SearchError(f"{design_path}: [bias_search] supply_reserve_ma must be a number of "
                          f"0 or more, got {reserve!r}")
    stages = design["stage1"]["id_ma"] + design["stage2"]["id_ma"]
    left = float(rows[0]["max"]) - stages - reserve
    if left <= 0:
        raise SearchError(f"the stages ({stages:g} mA) and the reserve ({reserve:g} mA) leave "
                          f"nothing of the supply limit of {rows[0]['max']:g} mA to the notch")
    return left * 1e-3


def fingerprint(*paths):
    digest = hashlib.sha256()
    for path in paths:
        digest.update(Path(path).read_bytes())
    return digest.hexdigest()


# CHECK

CHECK_RELATIVE = 1e-3  # on currents and sizes
CHECK_NULL_HZ = 0.5e6
CHECK_REJECTION_DB = 0.05


def _close(found, written, tolerance, relative=True):
    if written is None or not math.isfinite(written):
        return False
    return abs(found - written) <= (tolerance * abs(written) if relative else tolerance)


def read_choice(path, laws):
    """The committed choice: its file's entries, its levers and its branch."""
    path = Path(path)
    data = load_toml(path, SearchError)
    try:
        choice = data["choice"]
        levers = Levers(str(choice["law"]), *(float(choice[name]) for name in GRID_KEYS[1:]))
        entries = data["branch"]
        lf = {key: entries["lf"][key] for key in ("w_um", "s_um", "d_um", "turns")}
        branch = Branch(lf, float(entries["mn_w_um"]), float(entries["cf_units"]),
                        float(entries["cn_side_um"]), levers.r_lf_ohm, levers.r_cn_ohm,
                        levers.ls2_ph)
    except (KeyError, TypeError, ValueError) as error:
        raise SearchError(f"{path}: cannot read the choice ({error})") from None
    for key in ("corner", "stability"):
        if not isinstance(data.get(key), (dict, list)):
            raise SearchError(f"{path}: cannot read the choice (no {key})")
    if levers.law not in laws:
        raise SearchError(f"{path}: law {levers.law!r} is not one of {', '.join(laws)}")
    return data, levers, branch


def check(path, search, inputs):
    """Every way in which a committed choice no longer follows from its inputs: a changed
    input, a choice that no longer passes, or a figure that moved."""
    data, levers, _ = read_choice(path, search.laws)
    branch, corners, stability_rows = data["branch"], data["corner"], data["stability"]
    problems = []
    if data.get("inputs") != inputs:
        problems.append("the design file or the spiral solves changed since the search")
    judgement = search.judge(levers)
    if judgement.error:
        return problems + [f"the choice cannot be judged: {judgement.error}"]
    if not judgement.passed:
        problems.append(f"the choice no longer passes: {summary(judgement)}")
    for name in ("mn_w_um", "cf_units", "cn_side_um"):
        if not _close(getattr(judgement.branch, name), branch.get(name), CHECK_RELATIVE):
            problems.append(f"{name} is {getattr(judgement.branch, name):.6g}, the file has "
                            f"{branch.get(name)!r}")
    for corner, current in judgement.if_nominal_a.items():
        written = corners.get(corner, {})
        for name, found, tolerance, relative in (
                ("if_nominal_ma", current * 1e3, CHECK_RELATIVE, True),
                ("null_mhz", judgement.null_hz[corner] / 1e6, CHECK_NULL_HZ / 1e6, False),
                ("rejection_db", judgement.rejection_db[corner], CHECK_REJECTION_DB, False)):
            if not _close(found, written.get(name), tolerance, relative):
                problems.append(f"{corner} {name} is {found:.6g}, the file has "
                                f"{written.get(name)!r}")
    found = {item.label: item for item in stability(search, judgement)}
    written = {row.get("case"): row for row in stability_rows if isinstance(row, dict)}
    if set(found) != set(written):
        problems.append(f"the stability cases are {', '.join(found)}, the file has "
                        f"{', '.join(map(str, written))}")
    for label in set(found) & set(written):
        item, row = found[label], written[label]
        if (item.if_osc_a is None) != ("if_osc_ma" not in row):
            problems.append(f"{label}: If_osc is {item.if_osc_a!r} A, the file has "
                            f"{row.get('if_osc_ma')!r} mA")
        elif item.if_osc_a is not None and not _close(item.if_osc_a * 1e3, row["if_osc_ma"],
                                                      CHECK_RELATIVE):
            problems.append(f"{label}: If_osc is {item.if_osc_a * 1e3:.6g} mA, the file has "
                            f"{row['if_osc_ma']!r}")
    return problems
