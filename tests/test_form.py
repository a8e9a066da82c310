import re
from pathlib import Path

import pytest

from hootir import form

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCHEMATIC = ROOT / "xschem" / "notch_core.spice"
EXTRACTED = ROOT / "build" / "extracted" / "notch_core.spice"


def compare_case(name):
    return form.compare_files(CASES / "form_schematic.spice", CASES / name)


def edited_case(old, new):
    text = (CASES / "form_match.spice").read_text()
    assert old in text
    return form.compare(form.read_netlist(CASES / "form_schematic.spice"),
                        form.parse_netlist(text.replace(old, new, 1), "edited"))


# PARSING

@pytest.mark.parametrize("text, value", [
    ("6.25u", 6.25e-6), ("1.1875p", 1.1875e-12), ("1u", 1e-6), ("50", 50.0), ("0.5U", 0.5e-6),
    ("2meg", 2e6), ("3k", 3e3), ("4m", 4e-3), ("1e-6", 1e-6), ("10pF", 10e-12), (".5n", 0.5e-9)])
def test_numbers_with_scale(text, value):
    assert form.parse_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "6,25u", "6.2.5u", "abc", "{w}", "'w*2'"])
def test_not_numbers(text):
    assert form.parse_number(text) is None


def test_magic_line_parses():
    netlist = form.parse_netlist(
        ".subckt flat\n"
        "X0 a_1372_74# a_1172_0# a_1096_74# sub sg13_lv_nmos ad=1.1875p pd=6.63u as=1.1875p "
        "ps=6.63u w=6.25u l=1u\n"
        "C31 a_2200_74# sub 0.48668f $ **FLOATING\n"
        ".ends\n")
    (device,) = netlist.devices
    assert device.nets == ("a_1372_74#", "a_1172_0#", "a_1096_74#", "sub")
    assert device.model == "sg13_lv_nmos"
    assert device.parameters["w"] == pytest.approx(6.25e-6)
    assert device.parameters["ad"] == pytest.approx(1.1875e-12)
    assert form.is_transistor(device)


def test_continuation_and_comments():
    netlist = form.read_netlist(CASES / "form_match.spice")
    assert netlist.cell == "pair" and netlist.ports == ("in", "out", "vdd", "vss")
    assert [device.name for device in netlist.transistors()] == ["X0", "X1", "X2", "X3"]
    x2 = netlist.transistors()[2]
    assert x2.parameters["ng"] == 2 and x2.parameters["w"] == pytest.approx(6e-6)
    assert x2.line == 6


def test_garbled_file_names_its_line():
    with pytest.raises(form.FormError, match=r"form_garbled.spice:5: X1: parameter 'w=3,0u'"):
        form.read_netlist(CASES / "form_garbled.spice")


@pytest.mark.parametrize("text, message", [
    ("+ w=1u\n.subckt a x\n.ends\n", "continuation line with nothing"),
    (".subckt a x\nXM1 x x x sg13_lv_nmos w=1u l=1u\n.ends\n", "has 4 nets"),
    (".subckt a x\nXM1 x x x x sg13_lv_nmos w=1u x\n.ends\n", "after the parameters"),
    (".subckt a x\nXM1 x x x x sg13_lv_nmos w=\n.ends\n", "not key=number"),
    (".subckt a x\nXM1 sg13_lv_nmos\n.ends\n", "needs nets and a model"),
    (".subckt a x\nC1 x 0\n.ends\n", "two nets and a value"),
    (".subckt a x\nQ1 x x x npn\n.ends\n", "unknown kind"),
    (".subckt a x\n.foo\n.ends\n", "unknown command"),
    (".subckt a x\nXM1 x x x x sg13_lv_nmos w=1u\n", "has no .ends"),
    ("XM1 x x x x sg13_lv_nmos w=1u\n", "outside a .subckt"),
    ("* only a comment\n", "found 0"),
])
def test_garbled_text(text, message):
    with pytest.raises(form.FormError, match=message):
        form.parse_netlist(text)


# COMPARISON

def test_matching_pair():
    assert compare_case("form_match.spice") == []


def test_fingers_split_into_single_instances():
    differences = compare_case("form_split.spice")
    assert [difference.kind for difference in differences] == ["split"]
    assert str(differences[0]) == ("XM1: 1 instance(s) in the schematic (1 x w=12u ng=4), "
                                   "4 in the extraction (4 x w=3u ng=1)")


def test_rfmode_one():
    differences = compare_case("form_rfmode.spice")
    assert [difference.kind for difference in differences] == ["rfmode"]
    assert "XM2 against X2: rfmode=1 extracted, rfmode=0 drawn" in str(differences[0])


@pytest.mark.parametrize("old, new, kinds", [
    ("w=3u l=0.5u\nX2", "w=3u l=0.5u ng=2\nX2", ["ng"]),
    ("X3 vss vss vss vss sg13_lv_nmos ad=0.57p pd=6.76u as=0.57p ps=6.76u w=3u l=0.5u\n", "",
     ["count"]),
    ("X1 vss vss vss vss sg13_lv_nmos ad=0.57p pd=6.76u as=0.57p ps=6.76u w=3u l=0.5u\n", "",
     ["count"]),
    ("w=12u l=0.5u ng=4", "w=12u l=0.5u ng=3", ["ng"]),
    ("w=12u l=0.5u ng=4", "w=11u l=0.5u ng=4", ["width"]),
    ("w=12u l=0.5u ng=4", "w=12u l=0.5u ng=4 m=2", ["m"]),
    ("w=12u l=0.5u ng=4", "w=12u l=0.6u ng=4", ["extra", "missing"]),
    ("X1 vss vss vss", "X1 vss in vss", ["count", "extra"]),
    ("a_120_40# in out vss sg13_lv_nmos", "a_120_40# in out vss sg13_hv_nmos",
     ["model", "extra", "missing"]),
    (".subckt pair in out vdd vss", ".subckt pair out in vdd vss", ["ports"]),
])
def test_form_differences(old, new, kinds):
    assert sorted(difference.kind for difference in edited_case(old, new)) == sorted(kinds)


def test_dummies_merged_into_one_instance():
    text = (CASES / "form_match.spice").read_text()
    text = re.sub(r"^X1 .*$", "X1 vss vss vss vss sg13_lv_nmos w=6u l=0.5u ng=2", text, flags=re.M)
    text = re.sub(r"^X3 .*\n", "", text, flags=re.M)
    differences = form.compare(form.read_netlist(CASES / "form_schematic.spice"),
                               form.parse_netlist(text, "merged"))
    assert [difference.kind for difference in differences] == ["merged"]
    assert str(differences[0]).startswith("XMd1, XMd2: 2 instance(s) in the schematic")


# EXTRACTED NOTCH_CORE

def extracted_differences():
    if not EXTRACTED.exists():
        pytest.fail("build/extracted/notch_core.spice is not built; `make test` writes it "
                    "with `signoff extract signoff/irlna.toml notch_core`")
    return form.compare(form.read_netlist(SCHEMATIC, "notch_core"),
                        form.read_netlist(EXTRACTED, "notch_core"))


def test_extraction_differs_only_in_split_fingers():
    unexpected = [str(difference) for difference in extracted_differences()
                  if difference.kind != "split"]
    assert unexpected == []


# Only the assertion counts as the known miss; a missing netlist or a parse error still fails.
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="Magic extracts each multi-finger device as single-finger "
                   "instances (Mn: 8 of ng=1 against one of ng=8 in the schematic)")
def test_extraction_keeps_schematic_form():
    assert [str(difference) for difference in extracted_differences()] == []


# WIDTH TOLERANCE

@pytest.mark.parametrize("width, kinds", [
    ("11.89u", []), ("12.11u", []),            # 0.92 % off, either side
    ("11.87u", ["width"]), ("12.13u", ["width"]),  # 1.08 % off, either side
])
def test_width_tolerance_edges(width, kinds):
    differences = edited_case("w=12u l=0.5u ng=4", f"w={width} l=0.5u ng=4")
    assert [difference.kind for difference in differences] == kinds
