import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from hootir import centring, spiral_capacitance, tables
from hootir.__main__ import main
from hootir.centring import CentringError, Drawn
from hootir.drawn import Measured
from hootir.nodex import Correction

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
DESIGN = ROOT / "design" / "irlna.toml"
CHOICE = ROOT / "design" / "notch_bias.toml"
LIMITS = ROOT / "signoff" / "irlna.limits.toml"
CONFIG = ROOT / "signoff" / "irlna.toml"
CAPACITANCE = ROOT / "models" / "spiral_capacitance.toml"

# What the fake drawn notch adds to the model, corner by corner
TRUTH = {"tt": Correction(40e-15, 0.8), "slow_hot": Correction(44e-15, 1.1),
         "fast_cold": Correction(37e-15, 0.5)}
TRUTH_RATIOS = {"tt": 1.02, "slow_hot": 0.99, "fast_cold": 1.01}


# RULES

@pytest.mark.parametrize("errors, worst", [
    ({"tt": 3e6, "slow_hot": -9e6, "fast_cold": 5e6}, "slow_hot"),
    ({"tt": 5e6, "slow_hot": -9e6, "fast_cold": 3e6}, "slow_hot"),
    ({"tt": -2e6, "slow_hot": 4e6, "fast_cold": -7e6}, "fast_cold"),
    ({"tt": -7e6, "slow_hot": 4e6, "fast_cold": -2e6}, "tt"),
    ({"tt": 1e6, "slow_hot": -6e6, "fast_cold": 6.5e6}, "fast_cold"),
    ({"tt": 1e6, "slow_hot": 6.5e6, "fast_cold": -6e6}, "slow_hot"),
])
def test_the_worst_corner_is_the_greatest_error_of_either_sign(errors, worst):
    assert centring.worst_corner(errors) == worst


def test_no_corner_has_no_worst():
    with pytest.raises(CentringError):
        centring.worst_corner({})


@pytest.mark.parametrize("f_mhz, inside", [
    (4314.9, True), (4315.1, False), (4185.1, True), (4184.9, False), (4250.0, True)])
def test_the_window_holds_just_inside_and_fails_just_past(f_mhz, inside):
    assert centring.inside((4185e6, 4315e6), f_mhz * 1e6) is inside


def test_the_window_is_the_rows_own():
    assert centring.read_window(CONFIG) == (4185e6, 4315e6)


@pytest.mark.parametrize("old, new, message", [
    ('name = "notch_null_frequency"', 'name = "notch_null"', "0 rows named"),
    ("min = 4185\n", "", "needs a min below its max"),
    ("min = 4185", "min = 4400", "needs a min below its max"),
    ("max = 4315", 'max = "4315"', "needs a min below its max"),
    ("[[spec]]", "[[spec]", "not valid TOML"),
])
def test_a_bad_window_fails(tmp_path, old, new, message):
    text = CONFIG.read_text()
    assert old in text
    path = tmp_path / "irlna.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(CentringError, match=message):
        centring.read_window(path)


class _Law:
    def __init__(self, current):
        self.current_a = current


class _Model:
    def __init__(self, currents):
        self.currents = currents

    def law(self, rs):
        return {"tt": _Law(self.currents[rs])}


@pytest.mark.parametrize("proposal, settles", [
    (dict(cf_units=27, rs_l_um=2.0), True),
    (dict(cf_units=28, rs_l_um=1.0), False),
    (dict(cf_units=27, rs_l_um=3.0), False),
    (dict(cf_unit_um=5.9, rs_l_um=1.0), False),
])
def test_the_loop_settles_on_an_equal_count_and_a_close_current(proposal, settles):
    # rs stands for the current: 1 is the drawn one, 2 is 0.49 % off, 3 is 0.51 % off
    model = _Model({1.0: 1.0, 2.0: 1.0049, 3.0: 1.0051})
    drawn = Drawn(182, 6.0, 27, 28.6, 2, 9, 1.0)
    assert centring.settled(replace(drawn, **proposal), drawn, model) is settles


def test_a_cmim_side_gives_back_its_capacitance():
    corner = next(item for item in _corners() if item.name == "tt")
    from hootir import notch
    for side in (2.3, 6.02, 28.63):
        c = notch.mim_capacitance(side, side, corner)
        assert centring.side_for(c, corner) == pytest.approx(side, rel=1e-9)


def _corners():
    from hootir import notch
    return notch.read_corners(LIMITS)


# THE MODEL

@pytest.fixture(scope="module")
def model(tmp_path_factory):
    if not (TABLES / "tt.npz").exists():
        pytest.fail("build/tables is missing: make tables")
    return centring.build(DESIGN, CHOICE, tables.Tables(TABLES), LIMITS, CONFIG,
                          spiral_capacitance.load(CAPACITANCE))


def _drawn_of_text(text):
    data = tomllib.loads(text)
    core, cell = data["notch_core"], data["notch_bias"]
    return Drawn(core["mn"]["ng"], core["cf"]["unit_w_um"], core["cf"]["units"],
                 data["notch"]["cn"]["w_um"], data["notch"]["cn"]["units"], cell["unit"]["ng"],
                 cell["rs"]["l_um"])


def fake(model, truth, ratios, log=None):
    """A drawn notch that is the model with a known correction."""
    def build_and_measure(number, text):
        drawn = _drawn_of_text(text)
        if log is not None:
            log.append(drawn)
        found = model.predict(drawn, truth, ratios, drift=False)
        return {name: Measured(found.null_hz[name], found.r_ohm[name], found.if_a[name])
                for name in found.null_hz}
    return build_and_measure


@pytest.fixture(scope="module")
def converged(model):
    log = []
    result = centring.run(model, fake(model, TRUTH, TRUTH_RATIOS, log), report=lambda line: None)
    return result, log


def test_the_first_drawing_meets_the_step_rule(model):
    drawn = model.first()
    assert drawn.mn_ng % 2 == 0
    assert centring.CF_UNIT_UM[0] <= drawn.cf_unit_um <= centring.CF_UNIT_UM[1]
    assert drawn.cn_side_um <= centring.CN_UNIT_UM
    found = model.predict(drawn, {}, {}, drift=False)
    for name, step in found.step_hz.items():
        assert abs(step) <= model.step_limit_hz, name


def test_the_fit_finds_a_known_correction(model):
    drawn = model.first()
    truth = {"tt": Correction(25e-15, -0.6)}
    found = model.predict(drawn, truth, {}, drift=False)
    tt = model.tt
    measured = Measured(found.null_hz["tt"], found.r_ohm["tt"], found.if_a["tt"])
    fitted = model.fit(drawn, tt, measured)
    assert fitted.c_gate_f == pytest.approx(25e-15, abs=0.05e-15)
    assert fitted.r_series_ohm == pytest.approx(-0.6, abs=0.01)


def test_the_loop_closes_on_a_known_correction(model, converged):
    result, log = converged
    assert len(result.rounds) == 2
    assert log == [entry.drawn for entry in result.rounds]
    assert result.rounds[-1].settled and not result.rounds[0].settled
    for name, truth in TRUTH.items():
        fitted = result.rounds[-1].corrections[name]
        assert fitted.c_gate_f == pytest.approx(truth.c_gate_f, abs=0.05e-15)
        assert fitted.r_series_ohm == pytest.approx(truth.r_series_ohm, abs=0.01)
        assert result.rounds[-1].ratios[name] == pytest.approx(TRUTH_RATIOS[name], rel=1e-4)
    # The second round's prediction, made with the first round's correction, is the drawn null
    last = result.rounds[-1]
    for name, measured in last.measured.items():
        assert last.predicted.null_hz[name] == pytest.approx(measured.f_hz, abs=0.1e6)
    errors = {name: value - centring.F_IMAGE_HZ for name, value in result.prediction.null_hz.items()}
    assert abs(errors[centring.worst_corner(errors)]) < model.window_hz[1] - centring.F_IMAGE_HZ


def test_a_loop_that_does_not_settle_in_its_count_fails(model):
    with pytest.raises(CentringError, match="does not settle within a count of 1 round;.*round 1"):
        centring.run(model, fake(model, TRUTH, TRUTH_RATIOS), rounds=1, report=lambda line: None)


@pytest.mark.parametrize("ratio, passes", [(1.049, True), (1.051, False), (0.951, True),
                                           (0.949, False)])
def test_a_drawn_current_off_the_law_fails(model, ratio, passes):
    fake_run = fake(model, {}, {"slow_hot": ratio})
    if passes:
        centring.run(model, fake_run, report=lambda line: None)
    else:
        with pytest.raises(CentringError, match="drawn If at slow_hot is .* beyond 5%"):
            centring.run(model, fake_run, report=lambda line: None)


def test_a_drawn_notch_that_is_the_model_settles_at_once(model):
    result = centring.run(model, fake(model, {}, {}), report=lambda line: None)
    assert len(result.rounds) == 1


@pytest.mark.parametrize("offset_mhz, passes", [(0.1, True), (-0.1, False)])
def test_a_settled_null_just_past_the_window_fails(model, offset_mhz, passes):
    drawn = model.first()
    tt = model.predict(drawn, {}, {}, drift=False).null_hz["tt"]
    saved = model.window_hz
    model.window_hz = (saved[0], tt + offset_mhz * 1e6)
    try:
        if passes:
            centring.run(model, fake(model, {}, {}), report=lambda line: None)
        else:
            with pytest.raises(CentringError, match="settled null at tt lies at .* outside"):
                centring.run(model, fake(model, {}, {}), report=lambda line: None)
    finally:
        model.window_hz = saved


def test_a_round_without_a_corner_fails(model):
    def partial(number, text):
        return {"tt": Measured(4.2e9, 0.5, 0.9e-3)}
    with pytest.raises(CentringError, match="no drawn null at slow_hot, fast_cold"):
        centring.run(model, partial, report=lambda line: None)


def test_a_garbled_drawn_null_fails_rather_than_correcting_nothing(model):
    def garbled(number, text):
        return {name: Measured(float("nan"), 0.5, 0.9e-3) for name in TRUTH}
    with pytest.raises(CentringError, match="round 1: the drawn null at tt is not a finite"):
        centring.run(model, garbled, report=lambda line: None)


# RECORD AND CHECK

@pytest.fixture(scope="module")
def record(model, converged, tmp_path_factory):
    result, _ = converged
    result.inputs = "inputs"
    folder = tmp_path_factory.mktemp("record")
    (folder / "centring.toml").write_text(centring.render(result, model))
    (folder / "sizes.toml").write_text(model.sizes_text(result.drawn))
    return folder


def test_the_record_reads_back_its_rounds(record, converged):
    result, _ = converged
    _, rounds = centring.read_rounds(record / "centring.toml")
    assert [drawn for drawn, _ in rounds] == [entry.drawn for entry in result.rounds]
    for (_, measured), entry in zip(rounds, result.rounds):
        for name, value in measured.items():
            assert value.f_hz == pytest.approx(entry.measured[name].f_hz, rel=1e-9)


def test_the_check_passes_its_own_record(model, record):
    assert centring.check(record / "centring.toml", record / "sizes.toml", model, "inputs") == []


def test_the_check_finds_a_changed_input(model, record):
    problems = centring.check(record / "centring.toml", record / "sizes.toml", model, "other")
    assert problems == ["the design file, the choice or the spiral solves changed since the "
                        "centring"]


def test_the_check_finds_edited_sizes(model, record, tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text((record / "sizes.toml").read_text().replace('origin = "hootir centre"',
                                                                 'origin = "hand estimate"'))
    problems = centring.check(record / "centring.toml", sizes, model, "inputs")
    assert problems == [f"{sizes} is not the drawn sizes of the centring"]


def test_the_check_finds_a_moved_drawn_null(model, record, tmp_path):
    text = (record / "centring.toml").read_text()
    head, tail = text.split("[[round]]\nnumber = 2", 1)
    key = "drawn_mhz = "
    start = tail.index(key) + len(key)
    end = tail.index("\n", start)
    moved = float(tail[start:end]) + 30.0
    path = tmp_path / "centring.toml"
    path.write_text(head + "[[round]]\nnumber = 2" + tail[:start] + f"{moved:.10g}" + tail[end:])
    assert centring.check(path, record / "sizes.toml", model, "inputs")


def test_a_record_without_rounds_fails(record, tmp_path):
    path = tmp_path / "centring.toml"
    path.write_text((record / "centring.toml").read_text().split("\n[[round]]")[0])
    with pytest.raises(CentringError, match="no \\[\\[round\\]\\] entries"):
        centring.read_rounds(path)


@pytest.mark.parametrize("edit, message", [
    (("drawn_if_ma = ", "drawn_if = "), "cannot read the drawn nulls"),
    (("drawn_mhz = ", "drawn_mhz = x"), "not valid TOML"),
    (("unit_ng = ", "unit_fingers = "), "cannot read the drawn sizes"),
])
def test_a_garbled_record_fails(record, tmp_path, edit, message):
    path = tmp_path / "centring.toml"
    path.write_text((record / "centring.toml").read_text().replace(*edit))
    with pytest.raises(CentringError, match=message):
        centring.read_rounds(path)


# COMMAND

def test_a_failed_centring_writes_nothing(model, tmp_path, monkeypatch):
    from hootir import drawn

    def failing_build(folder, text):
        raise drawn.DrawnError(f"{folder}: make drawn-notch failed: a deliberate failure")

    monkeypatch.setattr(centring, "build", lambda *arguments: model)
    monkeypatch.setattr(drawn, "build", failing_build)
    out, sizes = tmp_path / "centring.toml", tmp_path / "sizes.toml"
    code = main(["centre", "--work", str(tmp_path / "rounds"), "--out", str(out),
                 "--sizes-out", str(sizes)])
    assert code == 1
    assert not out.exists() and not sizes.exists()
