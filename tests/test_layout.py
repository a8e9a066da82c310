import os
import subprocess
from pathlib import Path

import pytest

from hootir.sizes import layout_params, read_sizes

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"


def draw(tmp_path, sizes_text):
    """Run the generator on one sizes.tcl; return Magic's result and the GDS path."""
    sizes = tmp_path / "sizes.tcl"
    gds = tmp_path / "notch_core.gds"
    if sizes_text is not None:
        sizes.write_text(sizes_text)
    environment = dict(os.environ, NOTCH_SIZES=str(sizes), NOTCH_GDS=str(gds))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC),
                           str(ROOT / "layout" / "notch_core.tcl")],
                          cwd=tmp_path, env=environment, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=300)
    return done, gds


@pytest.fixture(scope="module")
def good_text():
    return layout_params(read_sizes(ROOT / "tests" / "cases" / "sizes_good.toml"))


def test_draws_the_case_sizes(tmp_path, good_text):
    done, gds = draw(tmp_path, good_text)
    assert done.returncode == 0, done.stderr
    assert gds.stat().st_size > 0
    assert "notch_core: 45.000 x 63.150 um" in done.stdout


@pytest.mark.parametrize("edit, message", [
    (("set size(mn.ng) 8\n", ""), "has no size(mn.ng)"),
    (("set size(mt.w_um) 32.0", "set size(mt.w_um) 32u"), "is not of type double"),
    (("set size(cf.units) 4", "set size(cf.units) 5"),
     "a 2 x 2 array with 0 holes does not hold 5 units"),
    (("set size(cf.holes) none", "set size(cf.holes) 2:0"), "hole 2:0 lies outside the 2 x 2 array"),
    (("set size(cf.unit_w_um) 9.0", "set size(cf.unit_w_um) 2.2"), "no room for a TopVia2 pad"),
    (("set size(mn.rfmode) 0", "set size(mn.rfmode) 1"), "rfmode 1"),
    (("set size(mr.l_um) 0.5", "size(mr.l_um) 0.5"), "cannot read"),
])
def test_bad_sizes_stop_without_gds(tmp_path, good_text, edit, message):
    old, new = edit
    assert old in good_text
    done, gds = draw(tmp_path, good_text.replace(old, new, 1))
    assert done.returncode != 0
    assert message in done.stderr
    assert not gds.exists()


def bank_text(tmp_path, units, side):
    text = (ROOT / "tests" / "cases" / "sizes_good.toml").read_text()
    for old, new in (("units = 4", f"units = {units}"), ("unit_w_um = 9.0", f"unit_w_um = {side}"),
                     ("unit_l_um = 9.0", f"unit_l_um = {side}")):
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return layout_params(read_sizes(path))


@pytest.mark.parametrize("units, array", [
    (62, "units 62 in 8 rows of 8 with 2 holes and 38 dummies"),
    (63, "units 63 in 7 rows of 9 with 0 holes and 36 dummies")])
def test_draws_a_bank_of_small_units(tmp_path, units, array):
    done, gds = draw(tmp_path, bank_text(tmp_path, units, 4.0))
    assert done.returncode == 0, done.stderr
    assert gds.stat().st_size > 0
    assert array in done.stdout
    assert "set core(plane)" in gds.with_suffix(".pins.tcl").read_text()


def test_missing_sizes_stop_without_gds(tmp_path):
    done, gds = draw(tmp_path, None)
    assert done.returncode != 0
    assert "cannot read" in done.stderr
    assert not gds.exists()


# NOTCH
# The notch generator reads the parts from the folder of its GDS, as built by make layout.

BUILT = ROOT / "build" / "layout"
PARTS = ("notch_core.gds", "notch_core.pins.tcl", "lf.gds", "lf.pins.tcl", "sizes.tcl")
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
CN = read_sizes(ROOT / "design" / "sizes.toml")["cn"]


def draw_notch(tmp_path, parts=BUILT, edits=()):
    """Run layout/notch.tcl on copies of its parts, each edit (file, old, new) applied once."""
    for part in PARTS:
        assert (parts / part).exists(), f"{parts / part} is missing: run make layout"
        (tmp_path / part).write_bytes((parts / part).read_bytes())
    for name, old, new in edits:
        text = (tmp_path / name).read_text()
        assert old in text, f"{name} has no {old!r}"
        (tmp_path / name).write_text(text.replace(old, new, 1))
    gds = tmp_path / "notch.gds"
    environment = dict(os.environ, NOTCH_SIZES=str(tmp_path / "sizes.tcl"), NOTCH_GDS=str(gds))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC),
                           str(ROOT / "layout" / "notch.tcl")],
                          cwd=tmp_path, env=environment, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=300)
    return done, gds


def test_notch_draws_from_its_parts(tmp_path):
    done, gds = draw_notch(tmp_path)
    assert done.returncode == 0, done.stderr
    assert gds.stat().st_size > 0
    assert "notch: " in done.stdout
    assert f"Cn {CN['units']} x {CN['w_um']} x {CN['l_um']} um" in done.stdout


@pytest.mark.parametrize("edit, message", [
    (("lf.pins.tcl", "set spiral(lb_x)", "set spiral(lb_far)"), "has no spiral(lb_x)"),
    (("lf.pins.tcl", "set spiral(pin_metal) m6", "set spiral(pin_metal) m7"), "TopMetal1 pins only"),
    (("notch_core.pins.tcl", "set core(gate)", "core(gate)"), "cannot read"),
    (("sizes.tcl", f"set size(cn.w_um) {CN['w_um']}", f"set size(cn.w_um) {CN['w_um']}u"),
     "is not of type double"),
    (("sizes.tcl", f"set size(cn.units) {CN['units']}\n", ""), "has no size(cn.units)"),
    (("sizes.tcl", f"set size(cn.units) {CN['units']}", "set size(cn.units) 0"),
     "units 0 is not a positive integer"),
])
def test_bad_notch_parts_stop_without_gds(tmp_path, edit, message):
    done, gds = draw_notch(tmp_path, edits=[edit])
    assert done.returncode != 0
    assert message in done.stderr
    assert not gds.exists()


def test_notch_without_its_spiral_stops(tmp_path):
    (tmp_path / "lf.gds").write_bytes(b"")
    for part in PARTS:
        if part != "lf.gds":
            (tmp_path / part).write_bytes((BUILT / part).read_bytes())
    environment = dict(os.environ, NOTCH_SIZES=str(tmp_path / "sizes.tcl"),
                       NOTCH_GDS=str(tmp_path / "notch.gds"))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC),
                           str(ROOT / "layout" / "notch.tcl")],
                          cwd=tmp_path, env=environment, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode != 0
    assert "no cell inductor2 was read" in done.stderr
    assert not (tmp_path / "notch.gds").exists()


# NOTCH OF THE CHOSEN BRANCH
# Mn of 182 fingers, a bank of small units, Cn of two units and the 2-turn Lf of
# 1.5 nH. The core reaches past LA, so Cn stands to the left of it.

CHOSEN = CASES / "sizes_notch_chosen.toml"
CN_LINES = "set size(cn.w_um) 28.65\nset size(cn.l_um) 28.65\nset size(cn.units) 2"
CORE_BOUNDS = "set core(bounds) {-83.41 -6.075 95.77 62.23}"
CORE_PLANE = "set core(plane) {-83.410 8.000 95.770 28.000}"


@pytest.fixture(scope="module")
def chosen_parts(tmp_path_factory):
    """The parts of notch for the chosen sizes, drawn once."""
    folder = tmp_path_factory.mktemp("chosen")
    text = layout_params(read_sizes(CHOSEN))
    (folder / "sizes.tcl").write_text(text)
    done, gds = draw(folder, text)
    assert done.returncode == 0, done.stderr
    done, _, _ = draw_spiral(folder, text)
    assert done.returncode == 0, done.stderr
    return folder


def cap_uses(gds):
    """Uses of each cap_cmim cell in the top cell of a GDS, by KLayout."""
    script = ("import sys, pya\n"
              "layout = pya.Layout()\n"
              "layout.read(sys.argv[1])\n"
              "for instance in layout.top_cell().each_inst():\n"
              "    print(instance.cell.name, instance.dcplx_trans.disp.x, instance.dcplx_trans.disp.y)\n")
    done = subprocess.run([KLAYOUT_PYTHON, "-c", script, str(gds)], capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    return [line.split() for line in done.stdout.splitlines() if line.startswith("cap_cmim")]


@pytest.mark.parametrize("units, side, size", [
    (1, 30.0, "278.430 x 353.735 um"), (2, 28.65, "292.235 x 353.735 um"),
    (3, 23.4, "306.935 x 353.735 um")])
def test_notch_draws_the_chosen_branch(tmp_path, chosen_parts, units, side, size):
    cn = f"set size(cn.w_um) {side}\nset size(cn.l_um) {side}\nset size(cn.units) {units}"
    done, gds = draw_notch(tmp_path, chosen_parts, [("sizes.tcl", CN_LINES, cn)])
    assert done.returncode == 0, done.stderr
    assert f"notch: {size}, Cn {units} x {side} x {side} um" in done.stdout
    uses = cap_uses(gds)
    assert len(uses) == units and len({name for name, *_ in uses}) == 1
    # In a row left of the core, which reaches to x = -89.72 under LA
    assert all(float(x) + side / 2 + 0.6 <= -89.72 - 3.0 + 1e-6 for _, x, _ in uses)
    assert len({y for *_, y in uses}) == 1


def test_chosen_leads_hold_only_the_series_metal(tmp_path, chosen_parts):
    done, gds = draw_notch(tmp_path, chosen_parts)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "notch.leads.tcl").read_text().splitlines() == [
        "set lead(la) {-6.050 -1.000 -6.050 -2.000 10.000}",
        "set lead(lb) {6.050 -1.000 6.050 -3.500 10.000}"]


@pytest.mark.parametrize("edit, message", [
    # A pin file of a narrower core than the one drawn puts Cn on the core
    (("notch_core.pins.tcl", CORE_BOUNDS, "set core(bounds) {-22.0 -6.075 30.0 62.23}"),
     "would overlap the core"),
    (("notch_core.pins.tcl", CORE_PLANE, "set core(plane) {-83.410 8.000 80.000 28.000}"),
     "would cross the core"),
    (("notch_core.pins.tcl", CORE_PLANE, "set core(plane) {-83.410 8.000 95.770 10.000}"),
     "too narrow for the M5 link"),
])
def test_chosen_notch_clear_of_its_core_or_no_gds(tmp_path, chosen_parts, edit, message):
    done, gds = draw_notch(tmp_path, chosen_parts, [edit])
    assert done.returncode != 0
    assert message in done.stderr
    assert not gds.exists() and not (tmp_path / "notch.leads.tcl").exists()


# SPIRAL

def draw_spiral(tmp_path, sizes_text):
    sizes = tmp_path / "sizes.tcl"
    sizes.write_text(sizes_text)
    out, pins = tmp_path / "lf.gds", tmp_path / "lf.pins.tcl"
    done = subprocess.run([KLAYOUT_PYTHON, str(ROOT / "layout" / "inductor2.py"), "--sizes",
                           str(sizes), "--spiral", "lf", "--out", str(out), "--pins", str(pins)],
                          cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return done, out, pins


def test_spiral_pins_and_geometry(tmp_path, good_text):
    done, out, pins = draw_spiral(tmp_path, good_text)
    assert done.returncode == 0, done.stderr
    text = pins.read_text()
    for line in ("set spiral(d_um) 247", "set spiral(turns) 3", "set spiral(la_x) -26.110",
                 "set spiral(lb_x) 26.110", "set spiral(pin_metal) m6"):
        assert line in text.splitlines()


@pytest.mark.parametrize("edit, message", [
    # Below the PCell's least opening for three turns, which it raises without a word
    (("set size(lf.d_um) 247.0\nset size(lf.turns) 3\nset size(lf.l_nh) 5.0\nset size(lf.outer_um) 315.400",
      "set size(lf.d_um) 120.0\nset size(lf.turns) 3\nset size(lf.l_nh) 5.0\nset size(lf.outer_um) 188.400"),
     "the PCell drew a keep-out"),
    (("set size(lf.outer_um) 315.400\n", ""), "has no size(lf.outer_um)"),
    (("set size(lf.turns) 3", "set size(lf.turns) 3x"), "is not a number"),
])
def test_bad_spiral_sizes_stop_without_gds(tmp_path, good_text, edit, message):
    old, new = edit
    assert old in good_text
    done, out, pins = draw_spiral(tmp_path, good_text.replace(old, new, 1))
    assert done.returncode != 0
    assert message in done.stderr
    assert not out.exists() and not pins.exists()
