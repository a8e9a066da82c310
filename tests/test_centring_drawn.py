import csv
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from hootir import drawn, notch
from hootir.sizes import read_sizes

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "design" / "centring.toml"
VALUES = ROOT / "build" / "signoff" / "irlna.sim.zin" / "spec" / "values.csv"
SIM_TIMEOUT_S = 600  # a hang guard only
LIMITS = ROOT / "signoff" / "irlna.limits.toml"
CORNERS = {corner.name: corner for corner in notch.read_corners(LIMITS)}

PREDICTION_LIMIT_HZ = 15e6  # the tool's corrected null against ngspice on the extraction
REPEAT_LIMIT_HZ = 0.5e6  # the build's drawn null against the recorded one
BENCH_LIMIT_HZ = 0.05e6  # the tool's deck against the sign-off's zin bench
BENCH_LIMIT_OHM = 0.01
STEP_LIMIT = 0.15  # relative, one Cf unit by the model against ngspice
DRIFT_LIMIT = 0.10  # relative, the MIM drift against the count times the step


@pytest.fixture(scope="module")
def record():
    return tomllib.loads(RECORD.read_text())


@pytest.fixture(scope="module")
def views():
    found = drawn.views(ROOT / "build")
    for path in (found.notch, found.generator, found.spiral_model):
        if not path.is_file():
            pytest.fail(f"{path} is missing: make signoff builds it")
    return found


@pytest.fixture(scope="module")
def measured(tmp_path_factory, views):
    folder = tmp_path_factory.mktemp("drawn")
    setting = read_sizes(ROOT / "design" / "sizes.toml")["notch_bias"]["nominal"]
    return drawn.measure(folder, CORNERS.values(), views, setting, jobs=1)


def test_the_build_draws_the_recorded_sizes(record):
    sizes = read_sizes(ROOT / "design" / "sizes.toml")
    final = record["drawn"]
    assert sizes["mn"]["ng"] == final["mn_ng"]
    assert sizes["cf"]["units"] == final["cf_units"]
    assert sizes["cf"]["unit_w_um"] == final["cf_unit_um"]
    assert sizes["notch_bias"]["rs"]["l_um"] == final["rs_l_um"]


@pytest.mark.parametrize("corner", ["slow_hot", "fast_cold"])
def test_the_corrected_prediction_meets_ngspice_on_the_extraction(record, measured, corner):
    last = record["round"][-1]
    predicted = last["corner"][corner]["predicted_mhz"] * 1e6
    print(f"{corner}: predicted {predicted / 1e6:.2f} MHz with the correction of round "
          f"{last['number'] - 1}, ngspice {measured[corner].f_hz / 1e6:.2f} MHz")
    assert measured[corner].f_hz == pytest.approx(predicted, abs=PREDICTION_LIMIT_HZ)


@pytest.mark.parametrize("corner", ["tt", "slow_hot", "fast_cold"])
def test_the_build_gives_the_recorded_drawn_null(record, measured, corner):
    written = record["round"][-1]["corner"][corner]["drawn_mhz"] * 1e6
    assert measured[corner].f_hz == pytest.approx(written, abs=REPEAT_LIMIT_HZ)


@pytest.fixture(scope="module")
def bench_values(views):
    """The figures of the sign-off's own zin bench on the same extraction, by row and corner."""
    VALUES.unlink(missing_ok=True)
    done = subprocess.run(["signoff", "sim", "signoff/irlna.toml", "zin"], cwd=ROOT,
                          capture_output=True, text=True, timeout=SIM_TIMEOUT_S)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert VALUES.is_file(), f"signoff sim left no {VALUES}"
    found = {}
    with VALUES.open(newline="") as handle:
        for row in csv.DictReader(handle):
            found[(row["row"], row["where"])] = float(row["value"])
    return found


@pytest.mark.parametrize("corner", ["tt", "slow_hot", "fast_cold"])
def test_the_tools_deck_and_the_zin_bench_agree(measured, bench_values, corner):
    values = bench_values
    assert measured[corner].f_hz == pytest.approx(values[("notch_null_frequency", corner)] * 1e6,
                                                  abs=BENCH_LIMIT_HZ)
    assert measured[corner].r_ohm == pytest.approx(values[("notch_null_resistance", corner)],
                                                   abs=BENCH_LIMIT_OHM)


def one_more_unit(text, side_um):
    """The extracted notch with one more Cf unit beside the active ones, and their count."""
    size = f"l={side_um:g}u w={side_um:g}u"
    units = [line for line in text.splitlines()
             if re.match(r"^X\S+ \S+ vss cap_cmim ", line) and line.split()[1] != "vss"
             and line.rstrip().endswith(size)]
    nets = {line.split()[1] for line in units}
    assert len(nets) == 1, f"the active Cf units sit on {sorted(nets)}"
    extra = "Xextra_unit " + " ".join(units[0].split()[1:])
    return text.replace("\n.ends", f"\n{extra}\n.ends", 1), len(units)


@pytest.mark.parametrize("corner", ["tt", "fast_cold"])
def test_one_cf_unit_moves_the_null_as_the_tool_says(tmp_path, record, views, measured, corner):
    text, units = one_more_unit(views.notch.read_text(), record["drawn"]["cf_unit_um"])
    assert units == record["drawn"]["cf_units"]
    notch_file = tmp_path / "notch_more.spice"
    notch_file.write_text(text)
    more = drawn.run_corner(tmp_path / corner, CORNERS[corner],
                            drawn.Views(notch_file, views.generator, views.spiral_model),
                            read_sizes(ROOT / "design" / "sizes.toml")["notch_bias"]["nominal"])
    step = more.f_hz - measured[corner].f_hz
    tool = record["corner"][corner]["step_mhz"] * 1e6
    print(f"{corner}: one unit moves the null by {step / 1e6:.2f} MHz in ngspice, "
          f"{tool / 1e6:.2f} MHz by the tool")
    assert step == pytest.approx(tool, rel=STEP_LIMIT)
    assert abs(tool) <= record["step_limit_mhz"] * 1e6


@pytest.mark.parametrize("corner", ["slow_hot", "fast_cold"])
def test_the_mim_drift_follows_the_count_and_the_step(record, corner):
    # A bank of N units whose one unit moves the null by a step moves it by N times the
    # step for every unit's worth of change, so a MIM corner of a relative change d moves it
    # by about N step d. The area term holds the corner; the perimeter term does not.
    side = record["drawn"]["cf_unit_um"]
    tt, other = CORNERS["tt"], CORNERS[corner]
    change = notch.mim_capacitance(side, side, other) / notch.mim_capacitance(side, side, tt) - 1
    estimate = record["drawn"]["cf_units"] * record["corner"]["tt"]["step_mhz"] * change
    tool = record["corner"][corner]["drift_mim_mhz"]
    print(f"{corner}: MIM drift {tool:+.1f} MHz by the tool, {estimate:+.1f} MHz from the "
          "count and the step")
    assert tool == pytest.approx(estimate, rel=DRIFT_LIMIT)
