import re
import subprocess
import sys
from pathlib import Path

import pytest

from hootir import generator
from hootir.__main__ import main
from hootir.sizes import (LAWS, STAGE1_SECTIONS, SizesError, cap_array, cap_dummies, layout_params,
                          output_ratio, output_units, read_sizes)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
GOOD = CASES / "sizes_good.toml"

TCL = """\
set size(mn.model) sg13_lv_nmos
set size(mn.w_um) 50.0
set size(mn.l_um) 1.0
set size(mn.ng) 8
set size(mn.rfmode) 0
set size(mr.model) sg13_lv_nmos
set size(mr.w_um) 8.0
set size(mr.l_um) 0.5
set size(mr.ng) 2
set size(mr.rfmode) 0
set size(mt.model) sg13_lv_nmos
set size(mt.w_um) 32.0
set size(mt.l_um) 0.5
set size(mt.ng) 8
set size(mt.rfmode) 0
set size(cf.unit_w_um) 9.0
set size(cf.unit_l_um) 9.0
set size(cf.units) 4
set size(cf.rows) 2
set size(cf.columns) 2
set size(cf.holes) none
set size(bias.if_ma) 0.34
set size(bias.iref_ma) 0.085
set size(lf.w_um) 10.0
set size(lf.s_um) 2.1
set size(lf.d_um) 247.0
set size(lf.turns) 3
set size(lf.l_nh) 5.0
set size(lf.outer_um) 315.400
set size(cn.w_um) 16.0
set size(cn.l_um) 16.0
set size(cn.units) 1
"""

# Bad files and the key each message must name
BAD_FILES = [
    ("sizes_missing.toml", "notch_core.mn.ng: missing"),
    ("sizes_garbled.toml", "notch_core.mt.w_um: must be a number greater than 0, got '32u'"),
    ("sizes_nokit.toml", "kit: must be 'ihp-sg13g2', got 'nokit'"),
    ("sizes_unknown.toml", "notch_core.cf.guard: unknown key"),
    ("sizes_broken.toml", "not valid TOML"),
    ("sizes_no_notch.toml", "notch: missing"),
    ("sizes_turns.toml", "notch.lf.turns: must be a positive integer, got 2.5"),
    ("sizes_no_bias.toml", "notch_bias: missing"),
]

# Edits of the good file, each out of range
BAD_EDITS = [
    ("w_um = 50.0", "w_um = 0.0", "notch_core.mn.w_um"),
    ("w_um = 50.0", "w_um = -50.0", "notch_core.mn.w_um"),
    ("ng = 2", "ng = 2.0", "notch_core.mr.ng"),
    ("ng = 2", "ng = 0", "notch_core.mr.ng"),
    ("ng = 2", "ng = true", "notch_core.mr.ng"),
    ("rfmode = 0", "rfmode = 2", "notch_core.mn.rfmode"),
    ('model = "sg13_lv_nmos"', 'model = "sg13_hv_nmos"', "notch_core.mn.model"),
    ("units = 4", "units = 0", "notch_core.cf.units"),
    ("units = 4", 'units = "4"', "notch_core.cf.units"),
    ("units = 4", "units = 2.5", "notch_core.cf.units: must be a positive integer"),
    ("units = 4", "units = -62", "notch_core.cf.units: must be a positive integer"),
    ("if_ma = 0.34", "if_ma = 0.5", "notch_core.bias.if_ma"),
    ("l_um = 0.5", "l_um = 0.6", "notch_core.mt.l_um"),
    ("w_um = 8.0", "w_um = 9.0", "notch_core.mt.w_um: finger width"),
    ('origin = "test case, the sizes of the hand estimate"', "", "origin: missing"),
    ("[notch_core.bias]", "[notch_core.gain]\nx = 1\n[notch_core.bias]", "notch_core.gain"),
]

# Edits of the good file's notch_bias, each refused
BIAS_EDITS = [
    ('law = "cgm_rppd"', 'law = "cgm_nokit"', "notch_bias.law: must be one of ptat, cgm_rppd, cgm_rhigh"),
    ('law = "cgm_rppd"', 'law = "cgm_rhigh"', "notch_bias.rs.model: law cgm_rhigh takes 'rhigh'"),
    ('law = "cgm_rppd"', "law = [1]", "notch_bias.law: must be one of"),
    ('model = "rppd"', 'model = "nokit"', "notch_bias.rs.model: must be one of rppd, rhigh"),
    ("core_ua = 17.0\n", "", "notch_bias.core_ua: missing"),
    ("core_ua = 17.0", "core_ua = 20.0", "notch_bias.core_ua: the output mirror gives"),
    ("nominal = 4", "nominal = 8", "notch_bias.nominal: must be an integer from 0 to 7"),
    ("nominal = 4", "nominal = 4.0", "notch_bias.nominal: must be an integer"),
    ("nominal = 4", "nominal = true", "notch_bias.nominal: must be an integer"),
    ("maximum = 7", "maximum = -1", "notch_bias.maximum: must be an integer"),
    ("maximum = 7", "maximum = 3", "notch_bias.nominal: must not exceed maximum"),
    ("fixed = 8", "fixed = 0", "notch_bias.legs.fixed: must be a positive integer"),
    ("binary = [1, 2, 4]", "binary = [1, 2, 3]", "notch_bias.legs.binary: must be a list"),
    ("binary = [1, 2, 4]", "binary = [1, 2, 4, 8]", "notch_bias.legs.binary: must be a list"),
    ("binary = [1, 2, 4]", "binary = [0, 0, 0]", "notch_bias.legs.binary: must be a list"),
    ("binary = [1, 2, 4]", 'binary = "1 2 4"', "notch_bias.legs.binary: must be a list"),
    ("[notch_bias.legs]", "[notch_bias.legs]\nspare = 1", "notch_bias.legs.spare: unknown key"),
    ("[notch_bias.legs]", "[notch_bias.guard]\nw_um = 1.0\n\n[notch_bias.legs]",
     "notch_bias.guard: unknown key"),
    ('[notch_bias.switch]\nmodel = "sg13_lv_nmos"', '[notch_bias.switch]\nmodel = "sg13_lv_pmos"',
     "notch_bias.switch.model: must be 'sg13_lv_nmos'"),
    ('[notch_bias.md]\nmodel = "sg13_lv_pmos"\nw_um = 6.0',
     '[notch_bias.md]\nmodel = "sg13_lv_pmos"\nw_um = "6u"',
     "notch_bias.md.w_um: must be a number greater than 0"),
    ("[notch_bias.mc]\nmodel = \"sg13_lv_pmos\"\nw_um = 6.0\nl_um = 2.0",
     "[notch_bias.mc]\nmodel = \"sg13_lv_pmos\"\nw_um = 6.0\nl_um = 1.0",
     "notch_bias.mc: must equal notch_bias.md in the 1:1 mirror"),
    ('[notch_bias.unit]\nmodel = "sg13_lv_pmos"\nw_um = 2.5',
     '[notch_bias.unit]\nmodel = "sg13_lv_pmos"\nw_um = 3.0',
     "notch_bias.unit.w_um: finger width 0.6 um differs from that of md"),
    ("[notch_bias.unit]\nmodel = \"sg13_lv_pmos\"\nw_um = 2.5\nl_um = 2.0",
     "[notch_bias.unit]\nmodel = \"sg13_lv_pmos\"\nw_um = 2.5\nl_um = 1.0",
     "notch_bias.unit.l_um: must equal notch_bias.md.l_um"),
    ("[notch_bias.mb]\nmodel = \"sg13_lv_nmos\"\nw_um = 8.0\nl_um = 1.0\nng = 4",
     "[notch_bias.mb]\nmodel = \"sg13_lv_nmos\"\nw_um = 2.0\nl_um = 1.0\nng = 1",
     "notch_bias.mb.w_um: must exceed that of ma"),
    ("[notch_bias.mb]\nmodel = \"sg13_lv_nmos\"\nw_um = 8.0\nl_um = 1.0\nng = 4",
     "[notch_bias.mb]\nmodel = \"sg13_lv_nmos\"\nw_um = 8.0\nl_um = 1.0\nng = 2",
     "notch_bias.mb.w_um: finger width 4 um differs from that of ma"),
    ("[notch_bias]\n", "[notch_bias.ma.extra]\nx = 1\n\n[notch_bias]\n",
     "notch_bias.ma.extra: unknown key"),
]


def test_good_file_reads_the_generator():
    generator_sizes = read_sizes(GOOD)["notch_bias"]
    assert (generator_sizes["law"], generator_sizes["core_ua"]) == ("cgm_rppd", 17.0)
    assert (generator_sizes["nominal"], generator_sizes["maximum"]) == (4, 7)
    assert generator_sizes["rs"] == {"model": "rppd", "w_um": 1.0, "l_um": 22.9}
    assert generator_sizes["legs"] == {"fixed": 8, "binary": [1, 2, 4]}
    assert generator_sizes["mc"] == generator_sizes["md"] == {
        "model": "sg13_lv_pmos", "w_um": 6.0, "l_um": 2.0, "ng": 12, "rfmode": 0}


@pytest.mark.parametrize("setting, units", [(0, 8), (1, 9), (4, 12), (5, 13), (7, 15)])
def test_output_units_follow_the_setting(setting, units):
    generator_sizes = read_sizes(GOOD)["notch_bias"]
    assert output_units(generator_sizes, setting) == units
    assert output_ratio(generator_sizes, setting) == pytest.approx(units * 2.5 / 6.0, rel=1e-12)


def test_laws_take_the_generator_resistor():
    for name, resistor in LAWS.items():
        assert generator.DEFAULTS[name].kind == name.split("_")[0]
        assert generator.DEFAULTS[name].resistor == resistor


def test_project_generator_gives_the_reference_current():
    sizes = read_sizes(ROOT / "design" / "sizes.toml")
    generator_sizes = sizes["notch_bias"]
    ratio = output_ratio(generator_sizes, generator_sizes["nominal"])
    delivered_ma = generator_sizes["core_ua"] * ratio / 1e3
    assert delivered_ma == pytest.approx(sizes["bias"]["iref_ma"], rel=1e-9)


@pytest.mark.parametrize("old, new, wanted", BIAS_EDITS)
def test_generator_edit_refused(tmp_path, old, new, wanted):
    text = GOOD.read_text()
    assert old in text
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(SizesError) as caught:
        read_sizes(path)
    assert wanted in str(caught.value)


def test_generator_device_missing(tmp_path):
    text = GOOD.read_text()
    path = tmp_path / "sizes.toml"
    path.write_text(text[:text.index("[notch_bias.ms3]")])
    with pytest.raises(SizesError, match="notch_bias.ms3: missing"):
        read_sizes(path)


def test_generator_that_is_no_table(tmp_path):
    text = GOOD.read_text()
    path = tmp_path / "sizes.toml"
    without = text[:text.index("[notch_bias]")]
    path.write_text(without.replace("origin = ", "notch_bias = 1\norigin = "))
    with pytest.raises(SizesError, match="notch_bias: must be a table"):
        read_sizes(path)


def test_good_file_reads_to_plain_values():
    sizes = read_sizes(GOOD)
    assert sizes["kit"] == "ihp-sg13g2"
    assert sizes["mn"] == {"model": "sg13_lv_nmos", "w_um": 50.0, "l_um": 1.0, "ng": 8, "rfmode": 0}
    assert sizes["mt"]["w_um"] == 32.0 and sizes["mr"]["ng"] == 2
    assert sizes["cf"] == {"unit_w_um": 9.0, "unit_l_um": 9.0, "units": 4}
    assert sizes["bias"] == {"if_ma": 0.34, "iref_ma": 0.085}


def test_project_sizes_read():
    read_sizes(ROOT / "design" / "sizes.toml")


@pytest.mark.parametrize("name, wanted", BAD_FILES)
def test_bad_file_names_file_and_key(name, wanted):
    with pytest.raises(SizesError) as caught:
        read_sizes(CASES / name)
    assert str(caught.value).startswith(f"{CASES / name}: ")
    assert wanted in str(caught.value)


@pytest.mark.parametrize("old, new, key", BAD_EDITS)
def test_value_out_of_range(tmp_path, old, new, key):
    text = GOOD.read_text()
    assert old in text
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(SizesError, match=key):
        read_sizes(path)


def test_integer_width_reads_as_float(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(GOOD.read_text().replace("w_um = 50.0", "w_um = 50"))
    assert read_sizes(path)["mn"]["w_um"] == 50.0
    assert "set size(mn.w_um) 50.0\n" in layout_params(read_sizes(path))


def test_missing_file():
    with pytest.raises(SizesError, match="no_such.toml: cannot be read"):
        read_sizes(CASES / "no_such.toml")


def test_cap_dummies_ring():
    assert [cap_dummies(n * n) for n in (1, 2, 3, 4)] == [8, 12, 16, 20]


# CF BANK

CORNERS_3X3 = ((0, 0), (0, 2), (2, 0), (2, 2))


@pytest.mark.parametrize("units, rows, columns, holes", [
    (1, 1, 1, ()), (2, 1, 2, ()), (3, 1, 3, ()), (5, 3, 3, CORNERS_3X3),
    (16, 4, 4, ()), (18, 4, 5, ((0, 0), (3, 4))), (13, 3, 5, ((0, 0), (2, 4))),
    (62, 8, 8, ((0, 0), (7, 7))), (63, 7, 9, ()), (64, 8, 8, ()),
    (98, 10, 10, ((0, 0), (9, 9))), (99, 9, 11, ()), (100, 10, 10, ()),
    (102, 10, 11, ((0, 0), (0, 10), (1, 0), (1, 10), (8, 0), (8, 10), (9, 0), (9, 10))),
])
def test_cap_array_choice(units, rows, columns, holes):
    assert cap_array(units) == (rows, columns, holes)


def test_cap_array_holes_pair_on_the_edge():
    for units in range(1, 161):
        rows, columns, holes = cap_array(units)
        assert rows <= columns <= rows + 2, units
        assert rows * columns - len(holes) == units
        assert len(set(holes)) == len(holes) and list(holes) == sorted(holes)
        for row, column in holes:
            assert row in (0, rows - 1) or column in (0, columns - 1), units
            assert (rows - 1 - row, columns - 1 - column) in holes, units


@pytest.mark.parametrize("units, dummies", [(1, 8), (2, 10), (5, 20), (62, 38), (63, 36), (100, 44)])
def test_cap_dummies_ring_and_holes(units, dummies):
    assert cap_dummies(units) == dummies


@pytest.mark.parametrize("units", [0, -4, 2.5, 4.0, "4", True])
def test_cap_array_refuses_a_bad_count(units):
    with pytest.raises(ValueError, match="positive integer"):
        cap_array(units)


def test_tcl_export_of_holes(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(GOOD.read_text().replace("units = 4", "units = 62", 1))
    text = layout_params(read_sizes(path))
    assert ("set size(cf.units) 62\nset size(cf.rows) 8\nset size(cf.columns) 8\n"
            "set size(cf.holes) 0:0,7:7\n") in text


# TCL EXPORT

def test_tcl_export_text():
    assert layout_params(read_sizes(GOOD)) == TCL


def test_tcl_export_command(tmp_path):
    out = tmp_path / "layout" / "sizes.tcl"
    assert main(["layout-params", "--sizes", str(GOOD), "--out", str(out)]) == 0
    assert out.read_text() == TCL
    assert sorted(path.name for path in out.parent.iterdir()) == ["sizes.tcl"]


# CLI ON BAD SIZES

@pytest.mark.parametrize("name", ["sizes_missing.toml", "sizes_garbled.toml", "sizes_nokit.toml"])
@pytest.mark.parametrize("command", ["schematic", "layout-params"])
def test_bad_sizes_write_nothing(tmp_path, capsys, name, command):
    out = tmp_path / "out"
    out.mkdir()
    target = out if command == "schematic" else out / "sizes.tcl"
    assert main([command, "--sizes", str(CASES / name), "--out", str(target)]) == 2
    assert list(out.iterdir()) == []
    message = capsys.readouterr().err
    assert message.count("\n") == 1 and name in message


def _run(*arguments):
    return subprocess.run([sys.executable, "-m", "hootir", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


def test_exit_status_of_module(tmp_path):
    bad = _run("layout-params", "--sizes", str(CASES / "sizes_nokit.toml"),
              "--out", str(tmp_path / "sizes.tcl"))
    assert bad.returncode == 2
    assert bad.stdout == "" and len(bad.stderr.splitlines()) == 1 and "nokit" in bad.stderr
    assert not (tmp_path / "sizes.tcl").exists()

    good = _run("layout-params", "--sizes", str(GOOD), "--out", str(tmp_path / "sizes.tcl"))
    assert good.returncode == 0, good.stderr
    assert (tmp_path / "sizes.tcl").read_text() == TCL


@pytest.mark.parametrize("if_ma, accepted", [
    (0.34 * 1.009, True), (0.34 * 0.991, True),
    (0.34 * 1.011, False), (0.34 * 0.989, False),
])
def test_mirror_tolerance_edges(tmp_path, if_ma, accepted):
    path = tmp_path / "sizes.toml"
    path.write_text(GOOD.read_text().replace("if_ma = 0.34", f"if_ma = {if_ma!r}", 1))
    if accepted:
        assert read_sizes(path)["bias"]["if_ma"] == if_ma
    else:
        with pytest.raises(SizesError, match="notch_core.bias.if_ma"):
            read_sizes(path)


# STAGE1

STAGE1 = CASES / "sizes_stage1.toml"

STAGE1_FILES = [
    ("sizes_stage1_missing.toml", "stage1.m1c.ng: missing"),
    ("sizes_stage1_model.toml", "stage1.rb.model: must be 'rppd', got 'rhigh'"),
    ("sizes_stage1_garbled.toml", "stage1.lg.d_um: must be a number greater than 0, got '200u'"),
]

# Edits of the stage1 file, each refused with the key named
STAGE1_EDITS = [
    ("id_ma = 2.0", "id_ma = 0.0", "stage1.bias.id_ma: must be a number greater than 0"),
    ("id_ma = 2.0", 'id_ma = "2mA"', "stage1.bias.id_ma: must be a number greater than 0"),
    ("id_ma = 2.0", "id_ma = 2.0\nvgs_v = 0.5", "stage1.bias.vgs_v: unknown key"),
    ('[stage1.m1]\nmodel = "sg13_lv_nmos"', '[stage1.m1]\nmodel = "sg13_lv_pmos"',
     "stage1.m1.model: must be 'sg13_lv_nmos', got 'sg13_lv_pmos'"),
    ('[stage1.m1c]\nmodel = "sg13_lv_nmos"', '[stage1.m1c]\nmodel = "sg13_hv_nmos"',
     "stage1.m1c.model: must be one of sg13_lv_nmos, sg13_lv_pmos"),
    ("ng = 50\nrfmode = 0\n\n[stage1.cex]", "ng = 50\nrfmode = 2\n\n[stage1.cex]",
     "stage1.m1c.rfmode: must be 0 or 1"),
    ("w_um = 12.5\nl_um = 12.5\nunits = 1", "w_um = 12.5\nl_um = 12.5\nunits = 0",
     "stage1.cex.units: must be a positive integer"),
    ("[stage1.cblock]\nw_um = 80.0", "[stage1.cblock]\nw_um = -80.0",
     "stage1.cblock.w_um: must be a number greater than 0"),
    ("turns = 1\n", "turns = 1.5\n", "stage1.ls.turns: must be a positive integer, got 1.5"),
    ("[stage1.ld1]\n", "[stage1.ld1]\nq = 10\n", "stage1.ld1.q: unknown key"),
    ("[stage1.ld1]", "[stage1.l2]\nw_um = 1.0\n\n[stage1.ld1]", "stage1.l2: unknown key"),
    ('[stage1.rb]\nmodel = "rppd"', '[stage1.rb]\nmodel = "nokit"',
     "stage1.rb.model: must be one of rppd, rhigh"),
    ("l_um = 20.0", 'l_um = "20u"', "stage1.rb.l_um: must be a number greater than 0, got '20u'"),
]


def _stage1_without(section, key=None):
    """Text of the stage1 file without one of its sections, or without one key of it."""
    text = STAGE1.read_text()
    start = text.index(f"[stage1.{section}]\n")
    end = text.find("\n[", start) + 1 or len(text)
    block = text[start:end]
    shorter = "" if key is None else re.sub(rf"^{key} = .*\n", "", block, count=1, flags=re.M)
    assert shorter != block
    return text[:start] + shorter + text[end:]


def test_stage1_reads_nested():
    sizes = read_sizes(STAGE1)
    stage = sizes["stage1"]
    assert list(stage) == list(STAGE1_SECTIONS)
    assert stage["m1"] == {"model": "sg13_lv_nmos", "w_um": 100.0, "l_um": 0.13, "ng": 50,
                           "rfmode": 0}
    assert stage["m1c"] == stage["m1"]
    assert stage["cex"] == {"w_um": 12.5, "l_um": 12.5, "units": 1}
    assert stage["cblock"] == {"w_um": 80.0, "l_um": 80.0, "units": 1}
    assert stage["lg"] == {"w_um": 10.0, "s_um": 2.1, "d_um": 200.0, "turns": 3, "l_nh": 3.0}
    assert (stage["ls"]["turns"], stage["ld1"]["turns"]) == (1, 2)
    assert stage["rb"] == {"model": "rppd", "w_um": 1.0, "l_um": 20.0}
    assert stage["bias"] == {"id_ma": 2.0}
    # The flattened tables of notch_core stay as they are
    assert sizes["bias"] == {"if_ma": 0.34, "iref_ma": 0.085}


def test_file_without_stage1_reads_as_before():
    assert "stage1" not in read_sizes(GOOD)
    assert {key: value for key, value in read_sizes(STAGE1).items()
            if key not in ("stage1", "origin")} == {
        key: value for key, value in read_sizes(GOOD).items() if key != "origin"}


def test_stage1_is_not_exported_to_the_layout():
    assert layout_params(read_sizes(STAGE1)) == TCL


@pytest.mark.parametrize("name, wanted", STAGE1_FILES)
def test_bad_stage1_file_names_the_key(name, wanted):
    with pytest.raises(SizesError) as caught:
        read_sizes(CASES / name)
    assert str(caught.value) == f"{CASES / name}: {wanted}"


@pytest.mark.parametrize("old, new, wanted", STAGE1_EDITS)
def test_stage1_edit_refused(tmp_path, old, new, wanted):
    text = STAGE1.read_text()
    assert text.count(old) == 1
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(SizesError) as caught:
        read_sizes(path)
    assert wanted in str(caught.value)


@pytest.mark.parametrize("section, key", [
    *((section, None) for section in STAGE1_SECTIONS),
    *((section, key) for section, (keys, _) in STAGE1_SECTIONS.items() for key in keys)])
def test_stage1_missing_entry(tmp_path, section, key):
    path = tmp_path / "sizes.toml"
    path.write_text(_stage1_without(section, key))
    wanted = f"stage1.{section}: missing" if key is None else f"stage1.{section}.{key}: missing"
    with pytest.raises(SizesError) as caught:
        read_sizes(path)
    assert str(caught.value) == f"{path}: {wanted}"


def test_stage1_that_is_no_table(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(GOOD.read_text().replace("[notch_core.mn]", "stage1 = 1\n\n[notch_core.mn]", 1))
    with pytest.raises(SizesError, match="stage1: must be a table"):
        read_sizes(path)
