import os
import subprocess
from pathlib import Path

import pytest

from hootir import extraction, inductor, spiral_capacitance
from hootir.__main__ import main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PORTS = ["x", "inotch", "vdd", "vss"]
LF = {"w_um": 10.0, "s_um": 2.1, "d_um": 247.0, "turns": 3}


def extract(text, capacitance_f=150e-15, ends=("x", "gate"), lead_h=6.5e-12):
    return extraction.own_extraction(text, "notch", PORTS,
                                     [("Lf", ends, "vss", LF, capacitance_f, lead_h)])


@pytest.fixture(scope="module")
def wiring():
    return (CASES / "wiring_small.spice").read_text()


# OWN EXTRACTION

def test_spiral_and_its_capacitance_join_the_wiring(wiring):
    lines = extract(wiring).splitlines()
    assert lines[1] == ".subckt notch x inotch vdd vss"
    assert "XLf x gate vss inductor2 w=10u s=2.1u d=247u nr_r=3 m=1 oxide=0 lead=6.5e-12" in lines
    assert "CLfa x vss 7.5e-14" in lines and "CLfb gate vss 7.5e-14" in lines
    assert lines[-1] == ".ends"


def test_transistors_are_marked_extracted(wiring):
    devices = [line for line in extract(wiring).splitlines() if "sg13_lv_nmos" in line]
    assert len(devices) == 3
    assert all(line.endswith(" pre_layout=0") for line in devices)


def test_wiring_sum_against_hand_value(wiring):
    # 6.25 + 4.75 + 11.0 fF of Magic's wiring and the spiral's 150 fF
    assert extraction.wiring_capacitance(extract(wiring)) == pytest.approx(172e-15, rel=1e-9)


@pytest.mark.parametrize("edit, message", [
    (("C2 gate vss 11.0f", "C2 gate vss 11.0q"), "is not a number"),
    (("C2 gate vss 11.0f", "C2 gate vss"), "cannot read"),
    ((".subckt notch_wiring", "* no header"), "no .subckt line"),
    ((".ends", ".subckt second\n.ends"), "a second .subckt"),
    (("cap_cmim l=16u", "cap_wrong l=16u"), "no known model"),
    (("inotch", "bias"), "port inotch is on no device"),
    ((".ends", ".include other.spice\n.ends"), "unexpected control line"),
])
def test_bad_wiring_is_refused(wiring, edit, message):
    old, new = edit
    assert old in wiring
    with pytest.raises(extraction.ExtractionError, match=message):
        extract(wiring.replace(old, new))


def test_spiral_end_missing_from_the_layout(wiring):
    with pytest.raises(extraction.ExtractionError, match="net lf_b is not in the layout"):
        extract(wiring, ends=("x", "lf_b"))


@pytest.mark.parametrize("value", [0.0, -1e-15, float("nan")])
def test_spiral_capacitance_must_be_positive(wiring, value):
    with pytest.raises(extraction.ExtractionError, match="is not positive"):
        extract(wiring, capacitance_f=value)


@pytest.mark.parametrize("value", [-1e-15, float("nan")])
def test_lead_inductance_must_not_be_negative(wiring, value):
    with pytest.raises(extraction.ExtractionError, match="negative or not a number"):
        extract(wiring, lead_h=value)


def test_wiring_sum_refuses_garbled_capacitor():
    with pytest.raises(extraction.ExtractionError, match="cannot read capacitor"):
        extraction.wiring_capacitance("C1 a b 5x\n")


# PIN FILE

def test_pin_file_gives_the_drawn_geometry():
    drawn = extraction.read_spiral_pins((CASES / "lf_pins.tcl").read_text())
    assert drawn == LF and isinstance(drawn["turns"], int)


@pytest.mark.parametrize("edit, message", [
    (("set spiral(d_um) 247\n", ""), r"no spiral\(d_um\)"),
    (("set spiral(d_um) 247", "set spiral(d_um) 247q"), "is not a positive number"),
    (("set spiral(turns) 3", "set spiral(turns) 2.5"), "is not a whole number"),
    (("set spiral(s_um) 2.1", "spiral(s_um) 2.1"), "cannot read"),
])
def test_bad_pin_file_is_refused(edit, message):
    text = (CASES / "lf_pins.tcl").read_text()
    old, new = edit
    assert old in text
    with pytest.raises(extraction.ExtractionError, match=message):
        extraction.read_spiral_pins(text.replace(old, new, 1))


# LEAD FILE

LEADS = "set lead(la) {-26.110 -1.000 -26.110 -2.000 10.000}\nset lead(lb) {26.110 -1.000 26.110 -3.500 10.000}\n"


def test_lead_file_gives_both_leads():
    leads = extraction.read_leads(LEADS)
    assert leads == {"la": [(-26.11, -1.0, -26.11, -2.0, 10.0)], "lb": [(26.11, -1.0, 26.11, -3.5, 10.0)]}


@pytest.mark.parametrize("edit, message", [
    (("set lead(lb) {26.110 -1.000 26.110 -3.500 10.000}\n", ""), "no lead at lb"),
    (("-3.500 10.000", "-3.500"), "a lead is x0 y0 x1 y1 and a positive width"),
    (("-3.500 10.000", "-3.500 -10.000"), "a lead is x0 y0 x1 y1 and a positive width"),
    (("-3.500 10.000", "-3.5x 10.000"), "a lead is x0 y0 x1 y1 and a positive width"),
    (("set lead(la)", "set lead(lc)"), "cannot read"),
])
def test_bad_lead_file_is_refused(edit, message):
    old, new = edit
    assert old in LEADS
    with pytest.raises(extraction.ExtractionError, match=message):
        extraction.read_leads(LEADS.replace(old, new, 1))


def test_command_adds_the_outside_leads(tmp_path, capsys):
    leads = tmp_path / "leads.tcl"
    leads.write_text(LEADS)
    out = tmp_path / "notch.spice"
    assert main(["extract-notch", "--wiring", str(CASES / "wiring_small.spice"),
                 "--pins", str(CASES / "lf_pins.tcl"), "--leads", str(leads), "--out", str(out)]) == 0
    spiral = inductor.Spiral(10.0, 2.1, 247.0, 3)
    z, thickness = inductor.LAYERS["TopMetal1"]
    pieces = [inductor.Segment((-26.11, -1.0, z), (-26.11, -2.0, z), 10.0, thickness, "TopMetal1"),
              inductor.Segment((26.11, -1.0, z), (26.11, -3.5, z), 10.0, thickness, "TopMetal1")]
    wanted = inductor.inductance(spiral, pieces) - inductor.inductance(spiral)
    line = next(line for line in out.read_text().splitlines() if line.startswith("XLf"))
    lead = float(line.split("lead=")[1])
    # Two straight strips of 1 and 2.5 um, 52 um apart, carry a few pH
    assert 2e-12 < wanted < 20e-12
    assert lead == pytest.approx(wanted, rel=1e-3)


def test_command_splits_the_solved_capacitance_between_the_ends(tmp_path):
    leads = tmp_path / "leads.tcl"
    leads.write_text(LEADS)
    out = tmp_path / "notch.spice"
    assert main(["extract-notch", "--wiring", str(CASES / "wiring_small.spice"),
                 "--pins", str(CASES / "lf_pins.tcl"), "--leads", str(leads), "--out", str(out)]) == 0
    solved = spiral_capacitance.load(ROOT / "models" / "spiral_capacitance.toml").capacitance(
        inductor.Spiral(10.0, 2.1, 247.0, 3))
    ends = {line.split()[0]: extraction.spice_number(line.split()[3])
            for line in out.read_text().splitlines() if line.startswith(("CLfa", "CLfb"))}
    assert ends == {"CLfa": pytest.approx(solved / 2, rel=1e-5),
                    "CLfb": pytest.approx(solved / 2, rel=1e-5)}


@pytest.mark.parametrize("old, new, message", [
    ("set spiral(turns) 3\n", "", "no spiral(turns)"),
    ("set spiral(d_um) 247", "set spiral(d_um) 400", "outside the solved range"),
])
def test_command_writes_nothing_on_a_bad_pin_file(tmp_path, capsys, old, new, message):
    pins = tmp_path / "pins.tcl"
    pins.write_text((CASES / "lf_pins.tcl").read_text().replace(old, new))
    leads = tmp_path / "leads.tcl"
    leads.write_text(LEADS)
    out = tmp_path / "notch.spice"
    assert main(["extract-notch", "--wiring", str(CASES / "wiring_small.spice"),
                 "--pins", str(pins), "--leads", str(leads), "--out", str(out)]) == 1
    assert not out.exists()
    assert message in capsys.readouterr().err


# R5: THE PROJECT'S EXTRACTION AGAINST MAGIC'S

def magic_wiring(path):
    total = 0.0
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0].startswith("C"):
            value = extraction.spice_number(words[3])
            assert value is not None, line
            total += value
    return total


def test_r5_extraction_against_magic_from_the_signoff_run():
    ours_path = ROOT / "build" / "extraction" / "notch.spice"
    magic_path = ROOT / "build" / "signoff" / "irlna" / "cells" / "notch" / "flat.spice"
    for path in (ours_path, magic_path):
        assert path.exists(), f"{path.relative_to(ROOT)} is missing: run make signoff first"
    ours = extraction.wiring_capacitance(ours_path.read_text())
    magic = magic_wiring(magic_path)
    drawn = extraction.read_spiral_pins((ROOT / "build" / "layout" / "lf.pins.tcl").read_text())
    spiral = inductor.Spiral(drawn["w_um"], drawn["s_um"], drawn["d_um"], drawn["turns"])
    print(f"R5: ours {ours * 1e15:.1f} fF, Magic's {magic * 1e15:.1f} fF")
    assert ours >= 0.5 * magic
    # Magic counts only the area of the spiral's metal, because it takes the PCell's
    # no-fill layers over the metal as blockages of the edge fields, so the two differ
    # by what the field solve adds to that area and by nothing else
    solved = spiral_capacitance.load(ROOT / "models" / "spiral_capacitance.toml").capacitance(spiral)
    fringe = solved - inductor.oxide_capacitance(spiral, fringe=False)
    assert ours - magic == pytest.approx(fringe, abs=3e-15)


# MAGIC'S PART

@pytest.mark.parametrize("gds", ["missing.gds", "notch_core.gds"])
def test_magic_part_refuses_a_layout_without_notch(tmp_path, gds):
    source = ROOT / "build" / "layout" / "notch_core.gds"
    if gds == "notch_core.gds":
        assert source.exists(), "build/layout/notch_core.gds is missing: run make layout"
        (tmp_path / gds).write_bytes(source.read_bytes())
    out = tmp_path / "wiring.spice"
    magicrc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc),
                           str(ROOT / "layout" / "extract_notch.tcl")], cwd=tmp_path,
                          env=dict(os.environ, NOTCH_GDS=str(tmp_path / gds), NOTCH_WIRING=str(out)),
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    assert done.returncode != 0
    assert "has no cell notch" in done.stderr
    assert not out.exists()
