import math
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import mu_0
from scipy.special import ellipe, ellipk

from hootir.inductor import (DESIGN_STEPS, DESIGN_TOLERANCE, INNER_LIMIT_UM, InductorError,
                             Segment, Spiral, bounding_box, coupling, current_sheet, design,
                             inductance, inner_diameter, metal_area, min_inner_um,
                             mutual_inductance, oxide_capacitance, outer_diameter,
                             partial_inductance, pin_points, resistance_at, segments,
                             series_resistance)

CASES = Path(__file__).resolve().parent / "cases"
PCELL = tomllib.loads((CASES / "inductor_pcell.toml").read_text())["geometry"]
LF = Spiral(10.0, 2.1, 247.0, 3)  # the 5 nH Lf of the first cut

# The model follows the PCell's own formulas, so what is left is the PCell's
# 0.01 um steps at the crossovers and its snapping of the corner offsets,
# under 0.1 % in every case; 0.2 % still catches a missing lead stub (2 %).
AREA_TOLERANCE = 2e-3


def pcell_id(geometry):
    return f"{geometry['turns']}turns"


def pcell_spiral(geometry):
    return Spiral(geometry["width_um"], geometry["space_um"], geometry["inner_um"],
                  geometry["turns"])


def loop(radius_um, wire_um, count, z_um=0.0):
    """A regular polygon of round wire of radius wire_um, corners on the circle."""
    angles = 2 * math.pi * np.arange(count + 1) / count
    points = [(radius_um * math.cos(a), radius_um * math.sin(a), z_um) for a in angles]
    return [Segment(p, q, 2 * wire_um, 2 * wire_um, section="round")
            for p, q in zip(points, points[1:])]


# DIAMETERS

def test_first_cut_diameters():
    assert outer_diameter(247, 10, 2.1, 3) == pytest.approx(315.4, abs=1e-9)
    assert inner_diameter(315.4, 10, 2.1, 3) == pytest.approx(247.0, abs=1e-9)
    assert LF.outer_um == pytest.approx(315.4, abs=1e-9)


@pytest.mark.parametrize("inner, width, space, turns", [
    (60.0, 8.0, 2.1, 1), (150.0, 10.0, 2.1, 2), (123.45, 6.0, 2.5, 4), (100.0, 5.0, 2.1, 7)])
def test_outer_inner_round_trip(inner, width, space, turns):
    outer = outer_diameter(inner, width, space, turns)
    assert inner_diameter(outer, width, space, turns) == pytest.approx(inner, abs=1e-9)


def test_outer_too_small_for_turns():
    assert inner_diameter(68.41, 10, 2.1, 3) == pytest.approx(0.01, abs=1e-9)
    with pytest.raises(InductorError, match="leaves no opening"):
        inner_diameter(68.39, 10, 2.1, 3)


@pytest.mark.parametrize("geometry", PCELL, ids=pcell_id)
def test_min_inner_as_kit(geometry):
    wanted = geometry["min_inner_um"]
    assert min_inner_um(geometry["width_um"], geometry["space_um"], geometry["turns"]) \
        == pytest.approx(wanted, abs=1e-6)


# GEOMETRY AGAINST THE PCELL

@pytest.mark.parametrize("geometry", PCELL, ids=pcell_id)
def test_segments_match_pcell(geometry):
    spiral = pcell_spiral(geometry)
    path = segments(spiral)
    areas = metal_area(path)

    # Via squares are counted in TopMetal1 only, where the current changes layer
    drawn_top = geometry["topmetal2_um2"] - geometry["via_overlap_um2"]
    assert areas["TopMetal2"] == pytest.approx(drawn_top, rel=AREA_TOLERANCE)
    assert areas.get("TopMetal1", 0.0) == pytest.approx(geometry["topmetal1_um2"],
                                                        rel=AREA_TOLERANCE)
    assert bounding_box(path) == pytest.approx(geometry["bbox_um"], abs=0.01)
    pins = pin_points(spiral)
    assert [pins["LA"][0], pins["LB"][0]] == pytest.approx(geometry["pins_x_um"], abs=1e-6)


def test_path_runs_from_la_to_lb():
    path = segments(LF)
    pins = pin_points(LF)
    assert path[0].start[:2] == pytest.approx(pins["LA"])
    assert path[-1].end[:2] == pytest.approx(pins["LB"])
    for before, after in zip(path, path[1:]):
        assert math.dist(before.end[:2], after.start[:2]) < 1e-9
    assert {segment.layer for segment in path} == {"TopMetal1", "TopMetal2"}
    assert {segment.start[2] for segment in path} == {7.43, 12.73}


def test_outside_leads_join_the_pins():
    pins = pin_points(LF)
    la = Segment((*pins["LA"], 7.43), (pins["LA"][0], -51.0, 7.43), 10.0, 2.0, "TopMetal1")
    lb = Segment((*pins["LB"], 7.43), (pins["LB"][0], -51.0, 7.43), 10.0, 2.0, "TopMetal1")
    path = segments(LF, leads=(lb, la))
    assert path[0].start == (pins["LA"][0], -51.0, 7.43)
    assert path[-1] == lb
    assert len(path) == len(segments(LF)) + 2
    assert inductance(LF, leads=(la, lb)) > inductance(LF)


def test_stray_lead_raises():
    stray = Segment((0.0, -20.0, 7.43), (0.0, -40.0, 7.43), 10.0, 2.0, "TopMetal1")
    with pytest.raises(InductorError, match="does not continue a chain"):
        segments(LF, leads=(stray,))
    with pytest.raises(InductorError, match="leads must hold Segment only"):
        segments(LF, leads=[(0.0, -1.0, 7.43)])


@pytest.mark.parametrize("start, end, wanted", [
    ((0.0, float("nan"), 7.43), (0.0, -40.0, 7.43), "start coordinate must be a finite number"),
    ((0.0, -20.0), (0.0, -40.0, 7.43), r"start must be a point \(x, y, z\)"),
    ((0.0, -20.0, 7.43), (0.0, -40.0, 12.73), "a segment must be level"),
    ((0.0, -20.0, 7.43), (0.0, -20.0, 7.43), "a segment needs a length")])
def test_garbled_segment(start, end, wanted):
    with pytest.raises(InductorError, match=wanted):
        Segment(start, end, 10.0, 2.0, "TopMetal1")


# PARTIAL-INDUCTANCE SUM

def test_circular_loop_of_round_wire():
    # Joints of single filaments add about 0.9 a mu0 / 2 pi each, so the
    # segments are kept long against the wire (9.8 um against 0.1 um)
    radius, wire = 100.0, 0.1
    wanted = mu_0 * radius * 1e-6 * (math.log(8 * radius / wire) - 1.75)
    assert partial_inductance(loop(radius, wire, 64)) == pytest.approx(wanted, rel=0.01)


def test_sum_against_current_sheet():
    flat = inductance(LF, thickness_um=0.0)
    thick = inductance(LF)
    sheet = current_sheet(LF)
    print(f"\nLf w 10 s 2.1 d 247 n 3: sum {thick * 1e9:.4f} nH at 3 um, "
          f"{flat * 1e9:.4f} nH at 0 um, current sheet {sheet * 1e9:.4f} nH "
          f"({(1 - thick / sheet) * 100:.2f} % and {(1 - flat / sheet) * 100:.2f} % below)")
    assert flat == pytest.approx(sheet, rel=0.03)
    assert thick < flat


def test_current_sheet_of_first_cut():
    assert current_sheet(LF) == pytest.approx(5.00e-9, abs=0.005e-9)


def maxwell(radius_a, radius_b, height):
    m = 4 * radius_a * radius_b / ((radius_a + radius_b) ** 2 + height ** 2)
    k = math.sqrt(m)
    return (mu_0 * math.sqrt(radius_a * radius_b) * 1e-6
            * ((2 / k - k) * ellipk(m) - 2 / k * ellipe(m)))


@pytest.mark.parametrize("radius_b, height", [(100.0, 20.0), (100.0, 150.0), (60.0, 150.0)])
def test_coaxial_loops(radius_b, height):
    mutual = mutual_inductance(loop(100.0, 0.5, 128), loop(radius_b, 0.5, 128, height))
    assert mutual == pytest.approx(maxwell(100.0, radius_b, height), rel=0.01)


def test_coupling_of_spirals():
    near = coupling(LF, LF, (400.0, 0.0))
    far = coupling(LF, LF, (800.0, 0.0))
    print(f"\nk of two Lf side by side: {near * 100:.3f} % at 400 um, {far * 100:.3f} % at 800 um")
    assert -0.05 < near < far < 0
    assert coupling(LF, LF, (-800.0, 0.0)) == pytest.approx(far, rel=1e-9)


def test_overlapping_spirals_raise():
    with pytest.raises(InductorError, match="overlap"):
        coupling(LF, LF, (300.0, 0.0))


# INVERSE

def test_design_of_lf():
    result = design(5e-9, 10.0, 2.1, 3)
    print(f"\n5 nH at w 10 s 2.1 n 3: d {result.spiral.inner_um:.2f} um, sum "
          f"{result.l_sum_h * 1e9:.4f} nH, current sheet {result.l_sheet_h * 1e9:.4f} nH, "
          f"{result.steps} steps")
    assert result.l_sum_h == pytest.approx(5e-9, rel=DESIGN_TOLERANCE)
    assert 1 < result.steps <= DESIGN_STEPS
    assert result.spiral.inner_um == pytest.approx(round(result.spiral.inner_um, 2), abs=1e-9)
    assert result.l_sum_h == inductance(result.spiral)
    assert result.l_sheet_h == current_sheet(result.spiral)


def test_design_with_too_few_steps_raises():
    with pytest.raises(InductorError, match="did not settle within 0.1% in 1 steps"):
        design(5e-9, 10.0, 2.1, 3, max_steps=1)


@pytest.mark.parametrize("wanted, turns", [(2e-9, 2), (5e-9, 3)])
def test_design_takes_fewest_turns(wanted, turns):
    assert design(wanted, 10.0, 2.1, None).spiral.turns == turns


def test_design_at_the_opening_limit():
    most = inductance(Spiral(10.0, 2.1, INNER_LIMIT_UM, 3))
    assert design(most * (1 - 3 * DESIGN_TOLERANCE), 10.0, 2.1, 3).spiral.inner_um \
        <= INNER_LIMIT_UM
    with pytest.raises(InductorError, match="at the opening limit of 300 um"):
        design(most * (1 + 3 * DESIGN_TOLERANCE), 10.0, 2.1, 3)


def test_design_out_of_reach():
    with pytest.raises(InductorError, match="no spiral of 1, 2, 3, 4, 5 turns reaches 100 nH"):
        design(100e-9, 10.0, 2.1, None)
    least = inductance(Spiral(10.0, 2.1, min_inner_um(10.0, 2.1, 3), 3))
    with pytest.raises(InductorError, match="at their smallest opening"):
        design(least * (1 - 3 * DESIGN_TOLERANCE), 10.0, 2.1, 3)


# ERRORS

@pytest.mark.parametrize("turns", [0, -1, 2.0, "3", True, None])
def test_bad_turns(turns):
    with pytest.raises(InductorError, match="turns must be a positive integer"):
        Spiral(10.0, 2.1, 247.0, turns)


@pytest.mark.parametrize("field", ["width_um", "space_um", "inner_um"])
@pytest.mark.parametrize("value, wanted", [
    (float("nan"), "must be a finite number"), (float("inf"), "must be a finite number"),
    ("10u", "must be a number"), (True, "must be a number"), (None, "must be a number")])
def test_garbled_value(field, value, wanted):
    values = {"width_um": 10.0, "space_um": 2.1, "inner_um": 247.0, "turns": 3, field: value}
    with pytest.raises(InductorError, match=f"{field} {wanted}"):
        Spiral(**values)


def test_kit_minimum_width_and_space():
    Spiral(2.0, 2.1, 100.0, 3)
    with pytest.raises(InductorError, match="width_um must be at least 2 um"):
        Spiral(1.99, 2.1, 100.0, 3)
    with pytest.raises(InductorError, match="space_um must be at least 2.1 um"):
        Spiral(2.0, 2.09, 100.0, 3)


def test_opening_the_turns_cannot_fit():
    least = min_inner_um(10.0, 2.1, 3)
    assert least == pytest.approx(150.115)
    Spiral(10.0, 2.1, least, 3)
    with pytest.raises(InductorError, match=r"cannot hold 3 turns .* at least 150.115 um"):
        Spiral(10.0, 2.1, least - 0.005, 3)


# LOSS AND CAPACITANCE

def test_series_resistance():
    assert series_resistance(5e-9) == pytest.approx(16.49, abs=0.005)
    assert series_resistance(5e-9, q=7.0) == pytest.approx(23.56, abs=0.005)
    with pytest.raises(InductorError, match="q must be greater than 0"):
        series_resistance(5e-9, q=0.0)


@pytest.mark.parametrize("temp_c, wanted", [(-40.0, 7.454), (27.0, 10.0), (85.0, 12.204)])
def test_resistance_at(temp_c, wanted):
    # 10 ohm x (1 + 3800 ppm/K x (T - 27 C))
    assert resistance_at(10.0, temp_c) == pytest.approx(wanted, abs=1e-9)


def test_oxide_capacitance_of_lf():
    drawn = next(g for g in PCELL if g["turns"] == 3 and g["inner_um"] == 247.0)
    over_substrate = drawn["topmetal2_um2"] - drawn["via_overlap_um2"] - drawn["crossing_um2"]
    # Area and edges of the drawn cell at Magic's rates, aF per um2 and per um
    hand = (3.233 * over_substrate + 31.175 * drawn["topmetal2_edge_um"]
            + 5.649 * drawn["topmetal1_um2"] + 37.383 * drawn["topmetal1_edge_um"]) * 1e-18
    assert oxide_capacitance(LF) == pytest.approx(hand, rel=0.005)


@pytest.mark.parametrize("geometry", [g for g in PCELL if g["turns"] > 1], ids=pcell_id)
def test_area_capacitance_as_magic_extracts_the_cell(geometry):
    # The PCell's no-fill layers shield every metal edge in Magic, so only the
    # area counts. One turn is left out because its TopMetal2 leads reach 1 um
    # past the no-fill outline and Magic adds their fringe (0.57 fF of 7.9 fF).
    spiral = pcell_spiral(geometry)
    assert oxide_capacitance(spiral, fringe=False) == pytest.approx(geometry["magic_cell_f"],
                                                                    rel=0.01)
