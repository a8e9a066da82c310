import copy
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from hootir import inductor, model_lib, spiral_capacitance
from hootir.sizes import read_sizes

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
W0 = 2 * math.pi * 5.25e9
SPIRAL = inductor.Spiral(10.0, 2.1, 247.0, 3)
SOLVES = spiral_capacitance.load(ROOT / "models" / "spiral_capacitance.toml")


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "inductor2.spice"
    path.write_text(model_lib.render_library({"lf": SPIRAL}, "test", SOLVES))
    return path


def impedance(folder, library, line, temp=27.0, frequency=5.25e9):
    """Impedance into node 1 of one inductor2 line (its LA on node 1) from an ngspice .ac run."""
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    deck = folder / "model.sp"
    deck.write_text(f"""model check
.include {library}
.temp {temp}
{line}
I1 0 1 dc 0 ac 1
.control
ac lin 1 {frequency} {frequency}
let zr = real(v(1))
let zi = imag(v(1))
print zr
print zi
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                          text=True, timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    values = dict(re.findall(r"^(zr|zi) = (\S+)$", done.stdout, re.M))
    if done.returncode != 0 or sorted(values) != ["zi", "zr"]:
        raise RuntimeError(f"ngspice failed: {done.stdout[-400:]} {done.stderr[-400:]}")
    return complex(float(values["zr"]), float(values["zi"]))


# MODEL AGAINST HAND VALUES

def test_series_branch_against_hand_value(tmp_path, library):
    z = impedance(tmp_path, library, "X1 1 0 0 inductor2 w=10u s=2.1u d=247u nr_r=3 m=1 oxide=0")
    l_h = inductor.inductance(SPIRAL)
    hand = complex(inductor.series_resistance(l_h), W0 * l_h)
    assert abs(z / hand - 1) < 0.01


def test_outside_lead_joins_the_series_branch(tmp_path, library):
    z = impedance(tmp_path, library,
                  "X1 1 0 0 inductor2 w=10u s=2.1u d=247u nr_r=3 m=1 oxide=0 lead=0.2n")
    l_h = inductor.inductance(SPIRAL) + 0.2e-9
    hand = complex(inductor.series_resistance(l_h), W0 * l_h)
    assert abs(z / hand - 1) < 0.01


def test_end_capacitance_against_hand_value(tmp_path, library):
    # LB and the substrate grounded: C/2 at LA across the series branch
    z = impedance(tmp_path, library, "X1 1 0 0 inductor2 w=10u s=2.1u d=247u nr_r=3 m=1")
    l_h = inductor.inductance(SPIRAL)
    series = complex(inductor.series_resistance(l_h), W0 * l_h)
    shunt = 1 / (1j * W0 * SOLVES.capacitance(SPIRAL) / 2)
    hand = series * shunt / (series + shunt)
    assert abs(z / hand - 1) < 0.01


@pytest.mark.parametrize("temp", [-40.0, 85.0])
def test_series_resistance_follows_the_metal(tmp_path, library, temp):
    z = impedance(tmp_path, library, "X1 1 0 0 inductor2 w=10u s=2.1u d=247u nr_r=3 m=1 oxide=0",
                  temp=temp)
    r27 = inductor.series_resistance(inductor.inductance(SPIRAL))
    assert z.real == pytest.approx(r27 * (1 + 3.8e-3 * (temp - 27.0)), rel=0.01)


@pytest.mark.parametrize("line", [
    "X1 1 0 0 inductor2 w=10u s=2.1u d=400u nr_r=3 m=1",    # d outside the fit
    "X1 1 0 0 inductor2 w=12u s=2.1u d=247u nr_r=3 m=1",    # a width not drawn
    "X1 1 0 0 inductor2 w=10u s=2.1u d=247u nr_r=4 m=1",    # a turn count not drawn
    "X1 1 0 0 inductor2 w=10u s=2.1u d=247u nr_r=3 m=2",    # m other than 1
])
def test_spiral_not_drawn_stops_ngspice(tmp_path, library, line):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        impedance(tmp_path, library, line)


# GENERATOR

def test_fit_follows_the_sum_between_its_samples():
    fit = model_lib.fit_family(SPIRAL)
    assert fit["worst"] < model_lib.FIT_LIMIT
    assert fit["low_um"] <= 247.0 <= fit["high_um"]


def test_fit_just_past_its_limit(monkeypatch):
    worst = model_lib.fit_family(SPIRAL)["worst"]
    monkeypatch.setattr(model_lib, "FIT_LIMIT", worst * 1.01)
    model_lib.fit_family(SPIRAL)
    monkeypatch.setattr(model_lib, "FIT_LIMIT", worst * 0.99)
    with pytest.raises(model_lib.ModelError, match="misses the sum"):
        model_lib.fit_family(SPIRAL)


def test_spirals_too_far_apart_for_one_fit():
    wide = inductor.Spiral(10.0, 2.1, 300.0, 3)
    narrow = inductor.Spiral(10.0, 2.1, 160.0, 3)
    for spirals in ({"a": wide, "b": narrow}, {"a": narrow, "b": wide}):
        with pytest.raises(model_lib.ModelError, match="too far apart"):
            model_lib.render_library(spirals, "test", SOLVES)


def test_no_spirals_is_an_error():
    with pytest.raises(model_lib.ModelError, match="no spirals"):
        model_lib.render_library({}, "test", SOLVES)


def test_family_without_solved_capacitance_is_an_error():
    with pytest.raises(model_lib.ModelError, match="no family of w 12 um"):
        model_lib.render_library({"lf": inductor.Spiral(12.0, 2.1, 200.0, 3)}, "test", SOLVES)


def test_opening_below_the_solved_range_is_an_error():
    # The least opening that the PCell draws starts every family, so the file is moved
    data = copy.deepcopy(SOLVES.data)
    next(entry for entry in data["family"] if entry["turns"] == 3)["point"][0]["d_um"] = 160.0
    with pytest.raises(model_lib.ModelError, match="d 155 um lies outside 160.00 to"):
        model_lib.render_library({"lf": inductor.Spiral(10.0, 2.1, 155.0, 3)}, "test",
                                 spiral_capacitance.Table("test", data))


@pytest.mark.parametrize("low, high, wanted", [
    (64.01, 100.0, (64.01, 100.0)),  # 64.01 x 100 is 6401.000000000001 in binary
    (150.115, 209.375, (150.12, 209.37)),
    (0.29, 0.57, (0.29, 0.57)),
])
def test_range_on_the_printed_grid(low, high, wanted):
    assert model_lib.grid_range(low, high) == wanted


def test_model_capacitance_follows_the_solves(library):
    # The model's end capacitors against the fit, read from the rendered quadratic
    text = library.read_text()
    line = next(line for line in text.splitlines() if line.startswith(".param cfit"))
    c2, c1, c0 = (float(word) for word in re.findall(r"(-?\d\.\d+e[-+]\d+)", line))
    d = SPIRAL.inner_um
    assert c2 * d * d + c1 * d + c0 == pytest.approx(SOLVES.capacitance(SPIRAL), rel=1e-5)


# R4: THE WANTED L THROUGH THE SIZES, THE SCHEMATIC AND THE DRAWN D

def test_r4_lf_through_sizes_schematic_and_layout(tmp_path):
    lf = read_sizes(ROOT / "design" / "sizes.toml")["lf"]

    netlist = (ROOT / "xschem" / "notch.spice").read_text()
    line = re.search(r"^XLf (.*)$", netlist, re.M).group(1)
    assert f"d={lf['d_um']:g}u" in line.split()

    # The kit's LVS deck measures the drawn spiral in the sign-off run
    deck = ROOT / "build" / "signoff" / "irlna" / "cells" / "notch" / "deck" / "layout.cir"
    assert deck.exists(), "build/signoff/irlna/cells/notch/deck/layout.cir is missing: run make signoff"
    found = re.findall(r" inductor w=(\S+)u s=(\S+)u d=(\S+)u nr_r=(\d+)", deck.read_text())
    assert len(found) == 1, found
    drawn_d = float(found[0][2])
    assert drawn_d == pytest.approx(lf["d_um"], rel=1e-3)

    z = impedance(tmp_path, ROOT / "models" / "inductor2.spice",
                  f"X1 1 0 0 inductor2 w={lf['w_um']:g}u s={lf['s_um']:g}u d={drawn_d}u "
                  f"nr_r={lf['turns']} m=1 oxide=0")
    print(f"R4: d {lf['d_um']:g} um in the sizes and {drawn_d:g} um drawn, "
          f"model {z.imag / W0 * 1e9:.4f} nH")
    assert z.imag / W0 == pytest.approx(lf["l_nh"] * 1e-9, rel=0.02)


# STAGE1: MODELLED BUT NOT DRAWN

STAGE1 = ROOT / "tests" / "cases" / "sizes_stage1.toml"
STAGE1_NAMES = ["lf", "stage1.lg", "stage1.ls", "stage1.ld1"]


def stage1_spirals(tmp_path, old=None, new=None):
    text = STAGE1.read_text()
    if old is not None:
        assert text.count(old) == 1
        text = text.replace(old, new)
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return model_lib.modelled_spirals(read_sizes(path))


def test_stage1_spirals_are_modelled_but_not_drawn(tmp_path):
    sizes = read_sizes(STAGE1)
    assert list(model_lib.drawn_spirals(sizes)) == ["lf"]
    spirals = model_lib.modelled_spirals(sizes)
    assert list(spirals) == STAGE1_NAMES
    assert spirals["stage1.lg"] == inductor.Spiral(10.0, 2.1, 200.0, 3)
    assert spirals["stage1.ls"] == inductor.Spiral(10.0, 2.1, 197.34, 1)
    assert spirals["stage1.ld1"] == inductor.Spiral(10.0, 2.1, 174.19, 2)
    without = read_sizes(ROOT / "tests" / "cases" / "sizes_good.toml")
    assert model_lib.modelled_spirals(without) == model_lib.drawn_spirals(without)


@pytest.mark.parametrize("name", STAGE1_NAMES)
def test_stage1_library_models_every_spiral(tmp_path, name):
    spirals = stage1_spirals(tmp_path)
    path = tmp_path / "inductor2.spice"
    path.write_text(model_lib.render_library(spirals, "test", SOLVES))
    spiral = spirals[name]
    z = impedance(tmp_path, path, f"X1 1 0 0 inductor2 w={spiral.width_um:g}u "
                                  f"s={spiral.space_um:g}u d={spiral.inner_um:g}u "
                                  f"nr_r={spiral.turns} m=1 oxide=0")
    l_h = inductor.inductance(spiral)
    hand = complex(inductor.series_resistance(l_h), W0 * l_h)
    assert abs(z / hand - 1) < 0.01


@pytest.mark.parametrize("old, new, wanted", [
    ("d_um = 197.34", "d_um = 320.0", "stage1.ls: d 320 um lies outside 256.00 to 300.00 um"),
    ("d_um = 174.19", "d_um = 310.0", "stage1.ld1: d 310 um lies outside 248.00 to 300.00 um"),
    ("d_um = 200.0", "d_um = 320.0", "stage1.lg: d 320 um lies outside"),
])
def test_stage1_spiral_outside_the_solved_range(tmp_path, old, new, wanted):
    spirals = stage1_spirals(tmp_path, old, new)
    with pytest.raises(model_lib.ModelError) as caught:
        model_lib.render_library(spirals, "test", SOLVES)
    assert wanted in str(caught.value)


def test_stage1_spiral_of_a_family_not_solved(tmp_path):
    spirals = stage1_spirals(tmp_path, "d_um = 197.34\nturns = 1", "d_um = 197.34\nturns = 5")
    with pytest.raises(model_lib.ModelError, match="stage1.ls: .*no family of w 10 um"):
        model_lib.render_library(spirals, "test", SOLVES)
