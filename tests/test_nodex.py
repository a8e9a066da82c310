import math
from pathlib import Path

import pytest

from hootir import inductor, nodex

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "irlna.toml"


# METAL CEILING (R17)

def test_ceiling_q_of_lf_against_a_hand_calculation():
    # The drawn 3 nH Lf, all of it taken as TopMetal2 of the kit's 11 mohm per square and
    # 3 um, at -40 C with TC1 3800 ppm/K, and the skin depth of that metal at 4.7 GHz
    spiral = inductor.Spiral(10.0, 2.1, 167.5, 3)
    length_um = sum(segment.length_um for segment in inductor.segments(spiral))
    sheet = 0.011 * (1 + 3800e-6 * (-40 - 27))
    dc = sheet * length_um / 10.0
    resistivity = sheet * 3e-6
    depth_um = 1e6 * math.sqrt(resistivity / (math.pi * 4.7e9 * 4e-7 * math.pi))
    area = 10.0 * 3.0
    skin = area - (10.0 - 2 * depth_um) * (3.0 - 2 * depth_um)
    hand = dc * area / skin
    l_h = inductor.inductance(spiral)
    q_hand = 2 * math.pi * 4.7e9 * l_h / hand
    tool = nodex.ceiling_resistance(spiral, -40.0, 4.7e9)
    q_tool = 2 * math.pi * 4.7e9 * l_h / tool
    assert q_tool == pytest.approx(q_hand, rel=0.10)
    assert 30 < q_tool < 60  # well above the upper Q of 14


def test_metal_resistance_is_dc_below_the_skin_and_rises_above():
    low = nodex.metal_resistance(1000.0, 10.0, 0.011, 27.0, 1e6, 3.0)
    assert low == pytest.approx(0.011 * 100.0, rel=1e-9)
    assert nodex.metal_resistance(1000.0, 10.0, 0.011, 27.0, 5e9, 3.0) > 1.05 * low
    assert nodex.metal_resistance(1000.0, 10.0, 0.011, 85.0, 1e6, 3.0) > low


# DESIGN FILE

def test_the_design_file_reads():
    design = nodex.read_design(DESIGN)
    assert design["nodex"]["ld1_nh"] > 0
    assert design["stage2"]["cc_ratio"] >= 10


def _write(tmp_path, text):
    path = tmp_path / "irlna.toml"
    path.write_text(text, encoding="utf-8")
    return path


@pytest.mark.parametrize("change, message", [
    (("ld1_nh = 2.2", "ld1_nh = -2.2"), "ld1_nh must be a number greater than 0"),
    (("ld1_nh = 2.2", "ld1_nh = \"2.2\""), "ld1_nh must be a number greater than 0"),
    (("ld1_nh = 2.2", "ld1_nh = 2.2\nwidth = 3"), "unknown keys width"),
    (("[nodex]", "[node_x]"), "unknown tables or keys node_x"),
    (('kit = "ihp-sg13g2"', 'kit = "nokit"'), "kit must be"),
    (("source_ohm = 50.0", "source_ohm = 50.0 51.0"), "not valid TOML|cannot be read|TOML"),
])
def test_a_bad_design_file_fails(tmp_path, change, message):
    text = DESIGN.read_text(encoding="utf-8")
    assert change[0] in text
    with pytest.raises(nodex.ChainError, match=message):
        nodex.read_design(_write(tmp_path, text.replace(change[0], change[1], 1)))


def test_a_missing_design_file_fails(tmp_path):
    with pytest.raises(nodex.ChainError):
        nodex.read_design(tmp_path / "absent.toml")
