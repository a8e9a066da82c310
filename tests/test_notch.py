import math
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

import branch_sim
from hootir import inductor, notch, spiral_capacitance
from hootir.__main__ import main
from hootir.sizes import read_sizes
from hootir.tables import Tables

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIZES = ROOT / "design" / "sizes.toml"
LIMITS = ROOT / "signoff" / "irlna.limits.toml"
BUILT = ROOT / "build" / "tables"
CAPACITANCE = ROOT / "models" / "spiral_capacitance.toml"
SOLVES = spiral_capacitance.load(CAPACITANCE)
EXTRACTED = ROOT / "build" / "extracted" / "notch_core.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

NULL_LIMIT = 0.005  # relative, tool against ngspice (R2)
REAL_LIMIT_OHM = 1.0
FORM_LIMIT_HZ = 20e6  # extracted against the branch model (R3)


@pytest.fixture(scope="module")
def corners():
    return {corner.name: corner for corner in notch.read_corners(LIMITS)}


@pytest.fixture(scope="module")
def model(corners):
    assert (BUILT / "tt.npz").exists(), f"{BUILT} has no tables: run make tables first"
    return notch.Notch(Tables(BUILT), read_sizes(SIZES), list(corners.values()),
                       spiral_capacitance.load(CAPACITANCE))


# THE PAPER'S MODEL

def test_equations_against_hand_values():
    # Lf 3 nH, R 10 ohm, rg 1 ohm, Cgs 400 fF, Cf 600 fF, gm 6 mS, Cu 500 fF
    found = notch.paper_model(3e-9, 10.0, 1.0, 400e-15, 600e-15, 6e-3, 500e-15)
    # Ceq = 240 fF; f_im = 1 / (2 pi sqrt(3 nH x 240 fF)) = 5.93135 GHz
    assert found["ceq_f"] == pytest.approx(240e-15, rel=1e-9)
    assert found["f_image_hz"] == pytest.approx(5.931355e9, rel=1e-6)
    # f_wanted = sqrt((1/500 fF + 1/240 fF) / 3 nH) / 2 pi = 7.21580 GHz
    assert found["f_wanted_hz"] == pytest.approx(7.215804e9, rel=1e-6)
    # gm / (w^2 Cgs Cf) = 6 mS x 3 nH x 240 fF / (400 fF x 600 fF) = 18 ohm at the image
    assert found["r_negative_ohm"] == pytest.approx(18.0, rel=1e-9)
    assert found["r_net_ohm"] == pytest.approx(10.0 + 1.0 - 18.0, rel=1e-9)


def test_equations_agree_with_each_other():
    args = (3e-9, 10.0, 1.0, 400e-15, 600e-15, 6e-3)
    found = notch.paper_model(*args, 500e-15)
    # Eq. (2) is purely real at the image, and Eq. (3) has its zero and pole there
    z1 = notch.paper_z1(found["f_image_hz"], *args)
    assert z1.imag == pytest.approx(0.0, abs=1e-9)
    assert z1.real == pytest.approx(found["r_net_ohm"], rel=1e-9)
    near = np.array([0.999, 1.001])
    assert np.all(abs(notch.paper_zin(found["f_image_hz"] * near, 3e-9, 240e-15, 500e-15)) < 0.5)
    assert np.all(abs(notch.paper_zin(found["f_wanted_hz"] * near, 3e-9, 240e-15, 500e-15)) > 100)


# PASSIVES AT THE CORNERS

def test_spiral_resistance_follows_the_metal(corners):
    lf = read_sizes(SIZES)["lf"]
    # 2 pi 5.25 GHz x 1.9997 nH / 10 = 6.5963 ohm at 27 C; 3800 ppm/K
    hand = {27.0: 6.5963, -40.0: 6.5963 * (1 - 0.0038 * 67), 85.0: 6.5963 * (1 + 0.0038 * 58)}
    for temp, value in hand.items():
        assert notch.spiral_at(lf, 10.0, temp, SOLVES).r_ohm == pytest.approx(value, rel=2e-4), temp
    assert hand[-40.0] == pytest.approx(4.9169, rel=1e-4)
    assert hand[85.0] == pytest.approx(8.0501, rel=1e-4)
    # Q 14 at the cold corner
    assert notch.spiral_at(lf, 14.0, -40.0, SOLVES).r_ohm == pytest.approx(hand[-40.0] * 10 / 14, rel=2e-4)


def test_mim_capacitance_at_the_corners(corners):
    # 10 x 10 um: 150 fF of area at typ, +-10 % at the cap corners, and 1.6 fF of perimeter
    assert notch.mim_capacitance(10, 10, corners["tt"]) == pytest.approx(151.6e-15, rel=1e-6)
    slow = notch.mim_capacitance(10, 10, corners["slow_hot"])
    cold = notch.mim_capacitance(10, 10, corners["fast_cold"])
    assert slow == pytest.approx((165 + 1.6) * 1e-15 * (1 + 3.6e-6 * 58 + 2e-9 * 58 ** 2), rel=1e-9)
    assert cold == pytest.approx((135 + 1.6) * 1e-15 * (1 - 3.6e-6 * 67 + 2e-9 * 67 ** 2), rel=1e-9)


def test_mim_values_are_the_kits():
    models = KIT / "libs.tech" / "ngspice" / "models"
    corners_text = (models / "cornerCAP.lib").read_text()
    for corner, area in notch.MIM_AREA_F_UM2.items():
        block = re.search(rf"\.LIB cap_{corner}\n(.*?)\.ENDL", corners_text, re.S).group(1)
        factor = re.search(r"cap_carea = ([0-9.eE*+-]+)", block).group(1)
        assert eval(factor, {}) == pytest.approx(area, rel=1e-12), corner
    line = re.search(r"\.model cmim_core C \((.*)\)", (models / "capacitors_mod.lib").read_text())
    fields = dict(re.findall(r"(\w+)=([^ ]+)", line.group(1)))
    assert float(fields["CJSW"]) == notch.MIM_PERIMETER_F_UM
    assert (float(fields["TC1"]), float(fields["TC2"])) == notch.MIM_TC


# PICKING THE NULL

def dips(first, second):
    """Two dips of depth first and second, at 4.0 and 4.6 GHz."""
    def z(f_hz):
        f = np.asarray(f_hz) / 1e9
        return np.minimum(first + 40 * (f - 4.0) ** 2, second + 40 * (f - 4.6) ** 2) + 0j
    return z


@pytest.mark.parametrize("first, second, where", [(1.0, 3.0, 4.0e9), (3.0, 1.0, 4.6e9)])
def test_least_picks_the_deeper_dip(first, second, where):
    found = notch.extreme_impedance(dips(first, second), (3.0e9, 5.5e9))
    assert found.f_hz == pytest.approx(where, abs=30e6)
    assert found.steps <= notch.GRID_POINTS + notch.NULL_STEPS


@pytest.mark.parametrize("low, high, where", [(1.0, 2.0, 4.6e9), (2.0, 1.0, 4.0e9)])
def test_greatest_picks_the_higher_peak(low, high, where):
    def z(f_hz):
        f = np.asarray(f_hz) / 1e9
        return 1 / (low + 50 * (f - 4.6) ** 2) + 1 / (high + 50 * (f - 4.0) ** 2) + 0j
    found = notch.extreme_impedance(z, (3.0e9, 5.5e9), least=False)
    assert found.f_hz == pytest.approx(where, abs=30e6)


def test_least_at_the_window_end_is_an_error():
    with pytest.raises(notch.NotchError, match="least impedance .* lies at an end"):
        notch.extreme_impedance(dips(1.0, 3.0), (4.1e9, 5.5e9))


def test_impedance_that_is_not_finite_is_an_error():
    with pytest.raises(notch.NotchError, match="not finite"):
        notch.extreme_impedance(lambda f: np.full(len(f), np.nan + 0j), (3e9, 5e9))


def test_refinement_cut_short_is_an_error():
    with pytest.raises(notch.NotchError, match="not settled within 2 steps"):
        notch.extreme_impedance(dips(1.0, 3.0), (3.0e9, 5.5e9), steps=2)


# ROOTS

def test_root_and_its_steps():
    root, steps = notch.find_root(lambda i: 1.0 - i / 0.4e-3, 0.1e-3, 1.0e-3)
    assert root == pytest.approx(0.4e-3, abs=1e-9)
    assert 2 < steps <= notch.IF_STEPS + 2


def test_bracket_without_a_root_is_an_error():
    with pytest.raises(notch.NotchError, match="no root between 0.1 and 1 mA"):
        notch.find_root(lambda i: 2.0 + i, 0.1e-3, 1.0e-3)


def test_root_cut_short_is_an_error():
    with pytest.raises(notch.NotchError, match="within 1 steps"):
        notch.find_root(lambda i: math.tanh((i - 0.4123e-3) * 1e4), 0.1e-3, 1.0e-3, steps=1)


def test_first_crossing_is_bracketed():
    currents = [1e-4, 2e-4, 3e-4, 4e-4, 5e-4]
    values = dict(zip(currents, [4.0, 1.0, -1.0, 2.0, -3.0]))
    assert notch.bracket_root(values.get, currents) == (2e-4, 3e-4, 3)


@pytest.mark.parametrize("values, least", [([5.0, 3.0, 4.0], "+3.000 ohm (at 0.2 mA)"),
                                           ([3.0, 5.0, 4.0], "+3.000 ohm (at 0.1 mA)")])
def test_loss_that_no_current_cancels(values, least):
    currents = [1e-4, 2e-4, 3e-4]
    with pytest.raises(notch.NotchError, match=re.escape(f"cancels the loss: the net real part "
                                                         f"is at least {least}")):
        notch.bracket_root(dict(zip(currents, values)).get, currents)


def test_loss_overcancelled_at_the_least_current():
    currents = [1e-4, 2e-4]
    with pytest.raises(notch.NotchError, match="already overcancelled at 0.1 mA"):
        notch.bracket_root(dict(zip(currents, [-1.0, -2.0])).get, currents)


# CORNERS

def test_cases_add_the_cold_upper_q(corners):
    found = [case.label for case in notch.cases(list(corners.values()))]
    assert found == ["tt Q 7", "tt Q 10", "tt Q 14", "tt Q 14 cold",
                     "slow_hot Q 7", "slow_hot Q 10", "slow_hot Q 14", "slow_hot Q 14 cold",
                     "fast_cold Q 7", "fast_cold Q 10", "fast_cold Q 14"]


def test_table_of_another_temperature_is_an_error(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 30\ncap = "typ"\n'
                      'res = "typ"\n')
    with pytest.raises(notch.NotchError, match="where corner tt is tt at 30 C"):
        notch.Notch(Tables(CASES / "tables_small"), read_sizes(SIZES), notch.read_corners(limits),
                    SOLVES)


@pytest.mark.parametrize("text, message", [
    ("[[corner]]\nname = \"tt\"\n", "lacks a readable 'process'"),
    ("[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\ncap = \"odd\"\n",
     "cap 'odd' is not one of"),
    ("[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\ncap = \"typ\"\n",
     "corner tt names no resistor corner"),
    ("kind = \"analog\"\n", "no \\[\\[corner\\]\\] entries"),
    ("[[corner]\n", "not valid TOML"),
])
def test_garbled_limits(tmp_path, text, message):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(notch.NotchError, match=message):
        notch.read_corners(limits)


# R2: THE BRANCH AGAINST NGSPICE

@pytest.mark.parametrize("corner_name", ["tt", "slow_hot", "fast_cold"])
def test_r2_branch_against_ngspice(model, corners, corner_name, tmp_path):
    corner = corners[corner_name]
    solution = model.solve(notch.Case(corner, 10.0, corner.temp), "vdd")
    window = (solution.f_image_hz - 250e6, solution.f_image_hz + 250e6)
    simulated = branch_sim.simulate_branch(tmp_path, corner,
                                           solution.if_c_a, window_hz=window)
    print(f"R2 {corner_name}: If_c {solution.if_c_a * 1e3:.4f} mA, null {solution.f_image_hz / 1e6:.1f} "
          f"MHz by the tool, {simulated['f_null_hz'] / 1e6:.1f} MHz and "
          f"{simulated['z_null'].real:+.3f} ohm by ngspice")
    assert solution.f_image_hz == pytest.approx(simulated["f_null_hz"], rel=NULL_LIMIT)
    assert abs(simulated["z_null"].real) < REAL_LIMIT_OHM


@pytest.mark.parametrize("drain", notch.DRAINS)
def test_drain_choice_against_ngspice(model, corners, drain, tmp_path):
    # Well below If_c, where the two drains differ in null impedance
    corner = corners["tt"]
    if_a = 0.25e-3
    found = model.null(notch.Case(corner, 10.0, corner.temp), if_a, drain)
    simulated = branch_sim.simulate_branch(tmp_path, corner, if_a, drain=drain,
                                           window_hz=(found.f_hz - 250e6, found.f_hz + 250e6))
    print(f"drain at {drain}: null {found.f_hz / 1e6:.1f} MHz, {found.z:.3f} ohm by the tool, "
          f"{simulated['f_null_hz'] / 1e6:.1f} MHz, {simulated['z_null']:.3f} ohm by ngspice")
    assert found.f_hz == pytest.approx(simulated["f_null_hz"], rel=NULL_LIMIT)
    assert abs(found.z - simulated["z_null"]) < REAL_LIMIT_OHM


# R3: THE EXTRACTED CORE AGAINST THE BRANCH MODEL

@pytest.mark.xfail(strict=True, reason="known miss: Magic's extraction of notch_core (single-finger "
                   "devices and the wiring of the multi-finger Mn) puts the null far below the branch "
                   "model; listed in signoff/pending as hootir:form:notch_core")
def test_r3_extracted_core_against_the_branch_model(model, corners, tmp_path):
    assert EXTRACTED.exists(), f"{EXTRACTED} is missing: run make build/extracted/notch_core.spice"
    corner = corners["tt"]
    solution = model.solve(notch.Case(corner, 10.0, corner.temp), "vdd")
    simulated = branch_sim.simulate_branch(tmp_path, corner, solution.if_c_a,
                                           core=EXTRACTED, window_hz=(3.5e9, 5.0e9))
    print(f"R3 tt: null {solution.f_image_hz / 1e6:.1f} MHz by the tool at If_c "
          f"{solution.if_c_a * 1e3:.4f} mA, {simulated['f_null_hz'] / 1e6:.1f} MHz and "
          f"{simulated['z_null'].real:+.3f} ohm in the extracted core")
    assert abs(solution.f_image_hz - simulated["f_null_hz"]) < FORM_LIMIT_HZ
    assert abs(simulated["z_null"].real) < REAL_LIMIT_OHM


# COMMAND

def test_command_prints_and_writes_the_table(tmp_path, capsys):
    out = tmp_path / "notch.md"
    assert main(["notch", "--tables", str(BUILT), "--q", "10", "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    assert out.read_text() == printed
    rows = [line for line in printed.splitlines() if line.startswith("| tt Q 10 |")]
    assert [row.split("|")[2].strip() for row in rows] == [
        "paper", "branch, drain at vdd", "branch, drain at node X"]
    assert len(printed.splitlines()) == 2 + 3 * 5  # three corners at Q 10, two cold cases


@pytest.mark.parametrize("arguments, message", [
    (["--q", "1"], "no current from .* cancels the loss"),
    (["--tables", "nosuch"], "no table of corner 'tt'"),
    (["--sizes", str(CASES / "sizes_garbled.toml")], "must be a number greater than 0, got .32u."),
    (["--lead-ph", "-5"], "outside leads must be"),
])
def test_command_errors_write_nothing(tmp_path, capsys, arguments, message):
    out = tmp_path / "notch.md"
    base = ["notch", "--tables", str(BUILT), "--out", str(out)]
    assert main(base + arguments) in (1, 2)
    assert re.search(message, capsys.readouterr().err)
    assert not out.exists()


# OPERATING POINTS

@pytest.mark.parametrize("corner_name, if_ma", [("tt", 0.4), ("slow_hot", 1.2), ("fast_cold", 0.15)])
def test_mn_between_its_resampled_points(model, corners, corner_name, if_ma):
    # Mn is read on a 5 mV grid of its source voltage; between two grid points it must
    # agree with a direct lookup at the solved bias
    mn = model.points.bias(corner_name, if_ma * 1e-3)["mn"]
    size = read_sizes(SIZES)["mn"]
    vdd = corners[corner_name].vdd
    direct = Tables(BUILT).point(corner_name, size["model"], size["l_um"], vdd - mn["vs"], mn["vs"],
                                 vgs=vdd - mn["vs"], w_um=size["w_um"])
    assert direct["id"] == pytest.approx(if_ma * 1e-3, rel=2e-3)
    for name in ("gm", "gmb", "gds", "cgs", "csg", "cgd", "cgb", "csb"):
        assert mn[name] == pytest.approx(direct[name], rel=2e-3), name
