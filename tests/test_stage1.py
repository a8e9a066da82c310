import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from hootir import generator, notch, spiral_capacitance, stage1
from hootir.__main__ import main
from hootir.tables import Tables

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "irlna.toml"
LIMITS = ROOT / "signoff" / "irlna.limits.toml"
BUILT = ROOT / "build" / "tables"
SOLVES = ROOT / "models" / "spiral_capacitance.toml"


@pytest.fixture(scope="module")
def tt():
    return next(corner for corner in notch.read_corners(LIMITS) if corner.name == "tt")


@pytest.fixture(scope="module")
def sizer(tt):
    assert (BUILT / "tt.npz").exists(), f"{BUILT} has no tables: run make tables first"
    inputs = stage1.read_inputs(DESIGN, LIMITS)
    return stage1.Sizer(inputs, Tables(BUILT).corner("tt"), tt, spiral_capacitance.load(SOLVES),
                        generator.Resistors())


@pytest.fixture(scope="module")
def sizing(sizer):
    return sizer.size()


# PICKS

@pytest.mark.parametrize("values, index", [([3.0, 1.0, 2.0, 4.0], 1), ([4.0, 2.0, 1.0, 3.0], 2)])
def test_the_least_density_is_picked_in_both_orders(values, index):
    assert stage1.least_index(values) == index


@pytest.mark.parametrize("values", [[1.0, 2.0, 3.0], [3.0, 2.0, 1.0], [2.0, 1.0],
                                    [3.0, math.nan, 2.0]])
def test_a_least_value_at_an_end_or_not_finite_fails(values):
    with pytest.raises(stage1.Stage1Error):
        stage1.least_index(values)


# REAL PART

GRID = np.geomspace(*stage1.SWEEP_HZ, stage1.SWEEP_POINTS)
K = int(np.searchsorted(GRID, 3.3e9))
DIP_HZ = math.sqrt(GRID[K] * GRID[K + 1])  # halfway between two points of the grid


def _dip(depth):
    """A real part of 1 ohm with one dip of 4 MHz width whose bottom is 1 - depth ohm; the
    dip lies between two points of the sweep's grid."""
    def function(f_hz):
        f_hz = np.asarray(f_hz, dtype=float)
        return 1.0 - depth / (1 + ((f_hz - DIP_HZ) / 2e6) ** 2)
    return function


def test_a_real_part_just_below_zero_at_one_frequency_fails():
    least = stage1.least_real(_dip(1.001))
    assert least.value == pytest.approx(-0.001, abs=1e-5)
    assert least.f_hz == pytest.approx(DIP_HZ, rel=1e-6)
    with pytest.raises(stage1.Stage1Error, match="falls to"):
        stage1.check_positive(least, "the dip")


def test_a_real_part_just_above_zero_passes():
    least = stage1.least_real(_dip(0.999))
    assert least.value == pytest.approx(0.001, abs=1e-5)
    stage1.check_positive(least, "the dip")


def test_the_grid_alone_would_miss_the_dip():
    assert np.min(_dip(1.001)(GRID)) > 0.5


def test_a_real_part_that_is_not_finite_fails():
    with pytest.raises(stage1.Stage1Error, match="not finite"):
        stage1.least_real(lambda f: np.where(np.asarray(f) > 5e9, np.nan, 1.0))


# NOISE PARAMETERS

def test_the_fit_recovers_known_noise_parameters():
    known = stage1.NoiseParameters(1.2, 18.0, complex(8e-3, -11e-3))
    samples = []
    for g, b in stage1.NOISE_ADMITTANCES:
        y = complex(g, b) / 50
        samples.append((y, 10 ** (known.nf_db(y) / 10)))
    found = stage1.fit_noise_parameters(samples)
    assert found.nf_min_db == pytest.approx(1.2, abs=1e-9)
    assert found.rn_ohm == pytest.approx(18.0, rel=1e-9)
    assert found.y_opt_s == pytest.approx(complex(8e-3, -11e-3), rel=1e-9)


@pytest.mark.parametrize("samples", [
    [(complex(0.02, 0), 1.5)] * 3,
    [(complex(0.02, 0), 1.5), (complex(0.01, 0), math.nan), (complex(0.04, 0), 1.6),
     (complex(0.02, 0.02), 2.0)],
    [(complex(0.02, 0), 1.5), (complex(-0.01, 0), 1.5), (complex(0.04, 0), 1.6),
     (complex(0.02, 0.02), 2.0)],
    [(complex(0.02, 0), 0.9), (complex(0.01, 0), 1.5), (complex(0.04, 0), 1.6),
     (complex(0.02, 0.02), 2.0)],
])
def test_too_few_or_garbled_noise_samples_fail(samples):
    with pytest.raises(stage1.Stage1Error):
        stage1.fit_noise_parameters(samples)


# DESIGN FILE AND BUDGET

def _design(tmp_path, old, new):
    text = DESIGN.read_text(encoding="utf-8")
    assert old in text
    path = tmp_path / "irlna.toml"
    path.write_text(text.replace(old, new, 1), encoding="utf-8")
    return path


def test_the_design_file_reads():
    inputs = stage1.read_inputs(DESIGN, LIMITS)
    assert inputs.source_ohm == 50.0
    assert inputs.id_a > 0


def test_a_current_over_the_budget_fails(tmp_path):
    held = stage1.budget(DESIGN, LIMITS, stage1.read_design(DESIGN))
    room = held.limit_ma - (held.total_ma - held.stage1_ma)
    over = _design(tmp_path, "id_ma = 3.0  # drain current of M1",
                   f"id_ma = {room + 0.01:.4f}  # drain current of M1")
    with pytest.raises(stage1.Stage1Error, match="over the supply limit"):
        stage1.read_inputs(over, LIMITS)
    inside = _design(tmp_path, "id_ma = 3.0  # drain current of M1",
                     f"id_ma = {room - 0.01:.4f}  # drain current of M1")
    assert stage1.read_inputs(inside, LIMITS).id_a == pytest.approx((room - 0.01) * 1e-3,
                                                                     rel=1e-3)


def test_a_garbled_design_file_fails(tmp_path):
    with pytest.raises(stage1.Stage1Error, match="source_ohm"):
        stage1.read_inputs(_design(tmp_path, "source_ohm = 50.0", "source_ohm = \"fifty\""), LIMITS)
    with pytest.raises(stage1.Stage1Error, match="not valid TOML"):
        stage1.read_inputs(_design(tmp_path, "[stage1]", "[stage1"), LIMITS)


# SIZING

def test_the_sizing_matches_the_source(sizing):
    assert sizing.z_in_ohm.real == pytest.approx(50.0, abs=1.0)
    assert abs(sizing.z_in_ohm.imag) < 2.0
    assert sizing.core.z_opt_ohm.real == pytest.approx(50.0, abs=0.5)
    assert sizing.rounds < stage1.MATCH_ROUNDS


def test_a_current_whose_gate_alone_sets_the_optimum_below_the_source_fails(sizer):
    heavy = stage1.Sizer(replace(sizer.inputs, id_a=40e-3), sizer.table, sizer.corner,
                         sizer.capacitances, sizer.resistors)
    with pytest.raises(stage1.Stage1Error, match="Cex can only lower it"):
        heavy.size()


# THE COMMAND

def _command(tmp_path, **changes):
    out = tmp_path / "report.txt"
    arguments = {"--design": str(DESIGN), "--tables": str(BUILT), "--out": str(out)}
    arguments.update(changes)
    return main(["stage1", *[item for pair in arguments.items() for item in pair]]), out


def test_a_missing_table_ends_in_an_error_with_nothing_written(tmp_path, capsys):
    code, out = _command(tmp_path, **{"--tables": str(tmp_path / "none")})
    assert code == 1
    assert "no table of corner" in capsys.readouterr().err
    assert not out.exists()


def test_a_garbled_design_file_ends_in_an_error_with_nothing_written(tmp_path, capsys):
    garbled = _design(tmp_path, "[stage1]", "[stage1")
    code, out = _command(tmp_path, **{"--design": str(garbled)})
    assert code == 1
    assert "not valid TOML" in capsys.readouterr().err
    assert not out.exists()


def test_a_current_over_the_budget_ends_in_an_error_with_nothing_written(tmp_path, capsys):
    over = _design(tmp_path, "id_ma = 3.0  # drain current of M1",
                   "id_ma = 5.0  # drain current of M1")
    code, out = _command(tmp_path, **{"--design": str(over)})
    assert code == 1
    assert "over the supply limit" in capsys.readouterr().err
    assert not out.exists()
