import math
import shutil
from pathlib import Path

import pytest

from hootir import bias_search, spiral_capacitance, tables
from hootir.__main__ import main
from hootir.bias_search import Judgement, Levers, SearchError
from hootir.nodex import Case

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "irlna.toml"
CHOICE = ROOT / "design" / "notch_bias.toml"
LIMITS = ROOT / "signoff" / "irlna.limits.toml"
CAPACITANCE = ROOT / "models" / "spiral_capacitance.toml"
TABLES = ROOT / "build" / "tables"
ONE = ROOT / "tests" / "cases" / "bias_search" / "one_candidate.toml"


def _judgement(cost, rejection=25.0, stable=True, law="fixed"):
    judgement = Judgement(Levers(law, 0.0, 0.0, 0.0, 1.0, 3.0, cost))
    judgement.rejection_db = {"tt": 40.0, "slow_hot": rejection, "fast_cold": 30.0}
    judgement.stable = {"tt Q 10": True, "fast_cold Q 14": stable}
    judgement.cost_db = cost
    return judgement


# PICKS

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_least_cost_is_picked_in_either_order(order):
    costs = [1.0, 2.5]
    found = bias_search.least_cost([_judgement(costs[k]) for k in order])
    assert found.cost_db == 1.0


def test_a_cheaper_candidate_that_fails_is_not_picked():
    picked = bias_search.least_cost([_judgement(0.5, rejection=19.9), _judgement(2.0)])
    assert picked.cost_db == 2.0
    assert bias_search.least_cost([_judgement(0.5, stable=False)]) is None


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_best_failing_candidate_is_the_least_short_in_either_order(order):
    found = [_judgement(1.0, rejection=17.0), _judgement(1.0, rejection=19.0)]
    assert bias_search.best_failing([found[k] for k in order]).rejection_db["slow_hot"] == 19.0
    ringing = [_judgement(1.0, rejection=19.9, stable=False), _judgement(1.0, rejection=12.0)]
    assert bias_search.best_failing([ringing[k] for k in order]).rejection_db["slow_hot"] == 12.0


def test_the_rejection_row_is_met_at_its_limit_and_missed_just_below():
    assert _judgement(1.0, rejection=20.0).passed
    assert not _judgement(1.0, rejection=19.99).passed
    assert not _judgement(1.0, stable=False).passed
    failed = _judgement(1.0)
    failed.error = "no root"
    assert not failed.passed and failed.shortfall() == (math.inf, math.inf)


# GRID

def _grid_file(tmp_path, old, new):
    text = DESIGN.read_text(encoding="utf-8")
    assert old in text
    path = tmp_path / "irlna.toml"
    path.write_text(text.replace(old, new, 1), encoding="utf-8")
    return path


LAWS = ("fixed", "ptat", "cgm_rppd", "cgm_rhigh", "cgm_topmetal2")


def test_the_committed_grid_reads_and_counts():
    grid = bias_search.read_grid(DESIGN, LAWS)
    assert grid.count() == math.prod(len(getattr(grid, key)) for key in bias_search.GRID_KEYS)
    assert grid.count() > 1000


@pytest.mark.parametrize("old, new, message", [
    ("[bias_search]", "[bias_grid]", "no \\[bias_search\\]"),
    ("r_cn_ohm = [0.0, 5.0, 15.0]", "r_cn_ohm = []", "r_cn_ohm must be a list"),
    ("r_cn_ohm = [0.0, 5.0, 15.0]", "r_cn_ohm = [0.0, -5.0]", "not a number of 0 or more"),
    ("r_cn_ohm = [0.0, 5.0, 15.0]", "r_cn_ohm = [0.0, 5.0]\nr_gate_ohm = [1.0]", "unknown keys"),
    ("fraction = [1.2,", "fraction = [1.51,", "at most 1.5"),
    ("ratio = [1.0,", "ratio = [0.0,", "ratio must be greater than 0"),
    ('laws = ["fixed",', 'laws = ["bandgap",', "unknown laws"),
    ("lf_nh = [3.0,", "lf_nh = [3.0,,", "TOML|cannot"),
])
def test_a_bad_grid_fails(tmp_path, old, new, message):
    with pytest.raises(SearchError, match=message):
        bias_search.read_grid(_grid_file(tmp_path, old, new), LAWS)


def test_the_fraction_limit_itself_is_taken(tmp_path):
    grid = bias_search.read_grid(_grid_file(tmp_path, "fraction = [1.2,", "fraction = [1.5,"), LAWS)
    assert max(grid.fraction) == 1.5


# THE CHAIN

@pytest.fixture(scope="module")
def search():
    if not (TABLES / "tt.npz").exists():
        pytest.fail("build/tables is missing: make tables")
    found, _ = bias_search.build(DESIGN, tables.Tables(TABLES), LIMITS,
                                 spiral_capacitance.load(CAPACITANCE))
    return found


def test_the_oscillation_rule_holds_just_inside_and_fails_just_past(search):
    levers = Levers("cgm_rppd", 0.0, 0.0, 0.0, 1.0, 3.0, 1.33)
    branch, _, _ = search.centred(levers)
    fast_cold = search._corner("fast_cold")
    case = Case(14.0, -40.0)
    if_osc, _ = search.chain.if_osc(branch, fast_cold, case)
    margin = bias_search.OSC_MARGIN
    assert search.clear(branch, fast_cold, case, if_osc * margin * 0.98)
    assert not search.clear(branch, fast_cold, case, if_osc * margin * 1.02)


def test_a_current_past_the_tables_counts_as_ringing(search):
    branch, _, _ = search.centred(Levers("cgm_rppd", 0.0, 0.0, 0.0, 1.0, 3.0, 1.33))
    tt = search._corner("tt")
    high = search.chain.span(branch, tt)[1]
    assert not search.clear(branch, tt, Case(10.0), high)


def test_the_centring_puts_the_nulls_evenly_about_the_image(search):
    branch, currents, nulls = search.centred(Levers("cgm_rhigh", 0.0, 0.0, 0.0, 1.0, 2.0, 2.0))
    middle = (max(nulls.values()) + min(nulls.values())) / 2
    assert middle == pytest.approx(4.25e9, abs=0.1e6)
    # the reference current into Mr follows the law from tt at every corner
    points = search.chain.points(branch)
    tt = points.bias("tt", currents["tt"])["iref_a"]
    for name, current in currents.items():
        ratio = points.bias(name, current)["iref_a"] / tt
        assert ratio == pytest.approx(search.laws["cgm_rhigh"][name], rel=1e-6)
    assert search.laws["cgm_rhigh"]["slow_hot"] != search.laws["cgm_rhigh"]["fast_cold"]


def test_the_committed_choice_follows_from_its_inputs(search):
    inputs = bias_search.fingerprint(DESIGN, CAPACITANCE)
    assert bias_search.check(CHOICE, search, inputs) == []


def test_a_moved_figure_and_a_changed_input_are_caught(search, tmp_path):
    text = CHOICE.read_text(encoding="utf-8")
    line = next(line for line in text.splitlines() if line.startswith("if_nominal_ma"))
    value = float(line.split("=")[1])
    moved = tmp_path / "moved.toml"
    moved.write_text(text.replace(line, f"if_nominal_ma = {value * 1.01:.6g}", 1), encoding="utf-8")
    inputs = bias_search.fingerprint(DESIGN, CAPACITANCE)
    problems = bias_search.check(moved, search, inputs)
    assert len(problems) == 1 and "if_nominal_ma" in problems[0]
    assert any("changed" in problem for problem in bias_search.check(CHOICE, search, "0" * 64))


def test_a_garbled_choice_fails(search, tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(CHOICE.read_text(encoding="utf-8").replace("[choice]", "[chosen]"),
                       encoding="utf-8")
    with pytest.raises(SearchError, match="cannot read the choice"):
        bias_search.check(garbled, search, "")


# THE COMMAND

def _run(tmp_path, design, capsys):
    out = tmp_path / "notch_bias.toml"
    code = main(["bias-search", "--design", str(design), "--tables",
                 str(TABLES), "--limits", str(LIMITS), "--capacitance", str(CAPACITANCE),
                 "--out", str(out)])
    return code, out, capsys.readouterr()


def test_an_empty_range_ends_in_an_error_with_the_best_candidate(tmp_path, capsys):
    code, out, printed = _run(tmp_path, ONE, capsys)
    assert code == 1
    assert not out.exists()
    assert "none of 1 candidates passes" in printed.err
    assert "rejection tt" in printed.err and "slow_hot" in printed.err


def test_a_garbled_design_file_ends_in_an_error_with_nothing_written(tmp_path, capsys):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(ONE.read_text(encoding="utf-8").replace("ld1_nh = 2.2", "ld1_nh = two"),
                       encoding="utf-8")
    code, out, printed = _run(tmp_path, garbled, capsys)
    assert code == 1
    assert not out.exists()
    assert "hootir:" in printed.err
