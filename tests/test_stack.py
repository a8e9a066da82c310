import hashlib
import math
import re
from pathlib import Path

import pytest

from hootir.stack import StackError, kit_itf, parse_itf, read_itf

CASES = Path(__file__).resolve().parent / "cases"
MERGE = CASES / "stack_merge.itf"
UNIFORM = CASES / "stack_uniform.itf"

# Edits of the merge case, each with the message it must raise
BAD_EDITS = [
    pytest.param("{THICKNESS=1.0  ER=4.1 }", "{THICKNESS=abc ER=4.1}",
                 "stack_merge.itf:7: THICKNESS=abc is not a number", id="thickness_not_a_number"),
    pytest.param("{THICKNESS=0.5  ER=3.9 }", "{THICKNESS=0.5 ER=}",
                 "stack_merge.itf:4: cannot read 'ER='", id="empty_field"),
    pytest.param("{THICKNESS=0.3  WMIN=0.2 SMIN=0.2 RPSQ=0.1 }", "THICKNESS=0.3",
                 "stack_merge.itf:6: cannot read 'CONDUCTOR M1       THICKNESS=0.3'", id="no_braces"),
    pytest.param("DIELECTRIC base", "stray\nDIELECTRIC base",
                 "stack_merge.itf:7: cannot read 'stray'", id="stray_line"),
    pytest.param("ER=3.9 }", "ER=3.9 thick }",
                 "stack_merge.itf:4: cannot read 'thick'", id="stray_word"),
    pytest.param("THICKNESS=0.7", "THICKNESS=0.0",
                 "stack_merge.itf:5: THICKNESS=0.0 is not a positive number", id="zero_thickness"),
    pytest.param("THICKNESS=0.3", "THICKNESS=-0.3",
                 "stack_merge.itf:6: THICKNESS=-0.3 is not a positive number", id="negative_thickness"),
    pytest.param("THICKNESS=0.5  ER=3.9", "THICKNESS=0.5",
                 "stack_merge.itf:4: no ER", id="no_permittivity"),
    pytest.param("TECHNOLOGY = case_merge", "",
                 "stack_merge.itf: no TECHNOLOGY line", id="no_technology"),
    pytest.param("ER=4.1 }", "ER=4.1 }\nCONDUCTOR M0 {THICKNESS=0.2}",
                 "stack_merge.itf: the lowest layer M0 is not a dielectric", id="conductor_lowest"),
    pytest.param("DIELECTRIC capA", "CONDUCTOR M1 {THICKNESS=0.3}\nDIELECTRIC capA",
                 "stack_merge.itf: conductor M1 is listed twice", id="conductor_twice"),
    pytest.param("DIELECTRIC air", "CONDUCTOR cap {THICKNESS=0.3}\nDIELECTRIC air",
                 "stack_merge.itf: conductor cap reaches above the stack", id="conductor_above_stack"),
]


@pytest.fixture(scope="module")
def kit():
    return read_itf(kit_itf())


def dielectric(stack, name):
    return next(layer for layer in stack.dielectrics if layer.name == name)


# KIT STACK

def test_kit_top_metals_stand_at_the_heights_the_file_lists(kit):
    top_metal1 = kit.conductor("TopMetal1")
    top_metal2 = kit.conductor("TopMetal2")
    assert kit.technology == "sg13g2"
    assert top_metal1.bottom_um == pytest.approx(0.4 + 0.4 + 0.04 + 0.64 + 0.92 + 1.03 + 1.03 + 1.03 + 1.34)
    assert top_metal1.top_um == pytest.approx(0.4 + 0.4 + 0.04 + 0.64 + 0.92 + 1.03 + 1.03 + 1.03 + 1.34 + 2.0)
    assert top_metal2.bottom_um == pytest.approx(0.4 + 0.4 + 0.04 + 0.64 + 0.92 + 1.03 + 1.03 + 1.03 + 1.34 + 4.8)
    assert top_metal2.top_um == pytest.approx(0.4 + 0.4 + 0.04 + 0.64 + 0.92 + 1.03 + 1.03 + 1.03 + 1.34 + 4.8 + 3.0)
    assert top_metal2.thickness_um == pytest.approx(3.0)


def test_kit_top_metal2_top_is_exactly_the_nitride_bottom(kit):
    assert kit.conductor("TopMetal2").top_um == dielectric(kit, "nitTop").bottom_um


# PERMITTIVITY

def test_kit_permittivity_to_top_metal2_is_the_series_average(kit):
    oxides = 0.64 + 0.92 + 1.03 + 1.03 + 1.03 + 1.34 + 4.8 + 1.5 + 1.5
    high = 0.4 + 0.4 + 0.04 + oxides
    expected = high / (0.4 / 8.85 + 0.4 / 3.95 + 0.04 / 6.5 + oxides / 4.1)
    top = kit.conductor("TopMetal2").top_um
    assert kit.permittivity_between(0.0, top) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("low, high", [(0.0, 2.2), (0.3, 1.1), (1.0, 3.24), (0.61, 1.54)])
def test_uniform_stack_permittivity_is_its_own(low, high):
    assert read_itf(UNIFORM).permittivity_between(low, high) == pytest.approx(4.1, rel=1e-12)


@pytest.mark.parametrize("low, high", [(-0.5, 1.0), (10.0, 25.0), (3.0, 2.0)])
def test_span_outside_the_stack_raises(kit, low, high):
    with pytest.raises(StackError, match="is not inside the stack"):
        kit.permittivity_between(low, high)


# LAYERS ABOVE

def test_kit_above_top_metal2_is_nitride_then_air(kit):
    assert kit.layers_above(kit.conductor("TopMetal2").top_um) == [(14.63, 15.03, 6.6), (15.03, math.inf, 1.0)]


def test_equal_neighbours_above_are_joined():
    stack = read_itf(MERGE)
    assert stack.layers_above(stack.conductor("M1").top_um) == [(1.3, 2.2, 3.9), (2.2, math.inf, 1.0)]


@pytest.mark.parametrize("height", [20.03, 25.0])
def test_nothing_above_the_top_of_the_stack_raises(kit, height):
    with pytest.raises(StackError, match="nothing lies above"):
        kit.layers_above(height)


# ERRORS

def test_missing_file_raises(tmp_path):
    path = tmp_path / "absent.itf"
    with pytest.raises(StackError, match=re.escape(f"cannot read the ITF file {path}")):
        read_itf(path)


@pytest.mark.parametrize("old, new, message", BAD_EDITS)
def test_bad_line_or_stack_raises_naming_the_problem(old, new, message):
    text = MERGE.read_text()
    assert old in text
    with pytest.raises(StackError, match=re.escape(message)):
        parse_itf(text.replace(old, new, 1), "stack_merge.itf")


def test_stack_without_dielectric_raises():
    with pytest.raises(StackError, match="case: no DIELECTRIC lines"):
        parse_itf("TECHNOLOGY = case_none\nCONDUCTOR M1 {THICKNESS=0.3}\n", "case")


def test_unknown_conductor_raises_naming_it(kit):
    with pytest.raises(StackError, match="holds no conductor 'nokit_metal'"):
        kit.conductor("nokit_metal")


# DIGEST

def test_digest_follows_the_whole_text():
    text = MERGE.read_text()
    assert parse_itf(text).digest == parse_itf(text).digest
    assert parse_itf("$ first\n" + text).digest != parse_itf("$ second\n" + text).digest


def test_field_given_twice_raises():
    with pytest.raises(StackError, match="THICKNESS is given twice"):
        parse_itf("TECHNOLOGY = case\nDIELECTRIC ox {THICKNESS=1.0 THICKNESS=2.0 ER=4.1}\n", "case")


def test_height_below_the_substrate_raises():
    with pytest.raises(StackError, match="below the substrate"):
        read_itf(kit_itf()).layers_above(-1.0)


def test_file_digest_is_the_sha256_of_its_bytes():
    path = kit_itf()
    assert read_itf(path).digest == hashlib.sha256(path.read_bytes()).hexdigest()


@pytest.mark.parametrize("line, message", [
    ("DIELECTRIC ox {THICKNESS=1.0 ER=4.1 SW_T=0.1}", "fields that this reader does not take: SW_T"),
    ("DIELECTRIC ox {THICKNESS=1.0 ER=4.1 MEASURED_FROM=TOP_OF_CHIP}", "MEASURED_FROM"),
    ("TECHNOLOGY = other", "a second TECHNOLOGY line"),
])
def test_field_or_line_that_would_change_the_stack_raises(line, message):
    with pytest.raises(StackError, match=message):
        parse_itf(f"TECHNOLOGY = case\n{line}\nDIELECTRIC below {{THICKNESS=1.0 ER=4.1}}\n", "case")
