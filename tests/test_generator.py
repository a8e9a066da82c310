import math
import os
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from hootir import generator, inductor
from hootir.generator import DEFAULTS, GeneratorError, Sizes
from hootir.tables import Tables, read_sweep

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "irlna.limits.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
FORM = read_sweep(ROOT / "design" / "tables.toml")
FINGER_UM = FORM.w_um / FORM.ng
TIMEOUT_S = 120  # a hang guard only

RESISTOR_LIMIT = 1e-3  # relative, model against ngspice
CELL_LIMIT = 0.05  # relative, law against ngspice
# The hand law takes Ma and Mb deep in weak inversion with their drains many kT/q above
# their sources. At the default sizes Ma runs at gm/ID 23 to 35 /V, short of its peak, and
# Mb's drain is 5 to 9 kT/q above its source, so I R exceeds kT/q ln K by 8 to 14 %, and
# that excess differs between corners by up to 3 %.
PTAT_LIMIT = 0.04


@pytest.fixture(scope="module")
def corners():
    return generator.read_corners(LIMITS)


@pytest.fixture(scope="module")
def tables():
    return Tables(ROOT / "build" / "tables")


@pytest.fixture(scope="module")
def resistors():
    return generator.Resistors()


@pytest.fixture(scope="module")
def laws(tables, corners, resistors):
    return {name: generator.law(tables, corners, sizes, resistors)
            for name, sizes in DEFAULTS.items()}


def by_name(corners, name):
    return next(corner for corner in corners if corner.name == name)


# NGSPICE

def run_ngspice(folder, deck):
    """Run a deck and return what it printed as name = value."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"error|singular|failed", output, re.IGNORECASE), output
    printed = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return {name: float(value) for name, value in printed.items()}


def device(name, nodes, model, w_um, l_um):
    # Fingers as wide as those of the tables' device
    fingers = max(1, round(w_um / FINGER_UM))
    return f"{name} {nodes} {model} w={w_um:.6g}u l={l_um:g}u ng={fingers} rfmode={FORM.rfmode}"


def simulate_cell(folder, corner, sizes, solved):
    """Current of the beta multiplier at one corner, drawn from the kit's devices."""
    if sizes.resistor == generator.STRIP:
        r27 = generator.Resistors().strip(sizes.r_w_um, sizes.r_l_um, inductor.REFERENCE_C)
        resistor = f"rstrip top 0 {r27:.9g} tc1={inductor.TOPMETAL2_TC1:g}"
    else:
        resistor = f"xr top 0 0 {sizes.resistor} w={sizes.r_w_um:g}u l={sizes.r_l_um:g}u"
    drop = solved.current_a * solved.r_ohm
    deck = "\n".join([
        f"* Beta multiplier, corner {corner.name}",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".lib cornerRES.lib res_{corner.res}",
        f".temp {corner.temp:g}",
        f"vdd vdd 0 {corner.vdd:g}",
        device("xmc", "gate mirror vdd vdd", "sg13_lv_pmos", sizes.p_w_um, sizes.p_l_um),
        device("xmd", "mirror mirror vdd vdd", "sg13_lv_pmos", sizes.p_w_um, sizes.p_l_um),
        device("xma", "gate gate 0 0", "sg13_lv_nmos", sizes.wa_um, sizes.l_um),
        device("xmb", "mirror gate source 0", "sg13_lv_nmos", sizes.k * sizes.wa_um, sizes.l_um),
        "vsense source top 0",
        resistor,
        # The cell also rests with no current, so the operating point starts near the law's
        f".nodeset v(gate)={solved.ma['vgs']:.6g} v(source)={drop:.6g} "
        f"v(mirror)={corner.vdd - 0.5:.6g}",
        ".control", "op", "let current = i(vsense)", "let gate = v(gate)",
        "let gm_id = @n.xma.nsg13_lv_nmos[gm] / @n.xma.nsg13_lv_nmos[ids]",
        "print current gate gm_id",
        ".endc", ".end", ""])
    return run_ngspice(folder, deck)


def drawn_ratio(folder, corner, sizes, solved):
    """Current of Mb over that of Ma as drawn, both at the bias of Ma."""
    vgs = solved.ma["vgs"]
    deck = "\n".join([
        f"* Drawn width ratio, corner {corner.name}",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        f"vgate gate 0 {vgs:.6g}",
        f"va drain_a 0 {vgs:.6g}",
        f"vb drain_b 0 {vgs:.6g}",
        device("xma", "drain_a gate 0 0", "sg13_lv_nmos", sizes.wa_um, sizes.l_um),
        device("xmb", "drain_b gate 0 0", "sg13_lv_nmos", sizes.k * sizes.wa_um, sizes.l_um),
        ".control", "op", "let ratio = i(vb) / i(va)", "print ratio", ".endc", ".end", ""])
    return run_ngspice(folder, deck)["ratio"]


def resistor_deck(corner, resistors):
    lines = [f"* Kit resistors, corner {corner.name}", f".lib cornerRES.lib res_{corner.res}",
             f".temp {corner.temp:g}"]
    for index, (kind, w_um, l_um) in enumerate(resistors):
        lines += [f"v{index} top{index} 0 0.1",
                  f"x{index} top{index} 0 0 {kind} w={w_um:g}u l={l_um:g}u"]
    lines += [".control", "op"]
    lines += [f"let r{index} = -0.1 / i(v{index})" for index in range(len(resistors))]
    lines += ["print " + " ".join(f"r{index}" for index in range(len(resistors))),
              ".endc", ".end", ""]
    return "\n".join(lines)


def kit_copy(folder, library="cornerRES.lib", old=None, new=None):
    """The kit's resistor libraries in folder, with one text of library replaced."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("cornerRES.lib", "resistors_mod.lib"):
        shutil.copy(MODELS / name, folder / name)
    if old is not None:
        text = (folder / library).read_text()
        assert old in text, old
        (folder / library).write_text(text.replace(old, new, 1))
    return folder


# RESISTORS

KIT_RESISTORS = [("rppd", 0.5, 2.0), ("rppd", 1.0, 22.9), ("rhigh", 0.5, 2.0), ("rhigh", 1.0, 3.9)]


@pytest.mark.parametrize("corner_name", ["tt", "slow_hot", "fast_cold"])
def test_kit_resistors_against_ngspice(corners, resistors, corner_name, tmp_path):
    corner = by_name(corners, corner_name)
    simulated = run_ngspice(tmp_path, resistor_deck(corner, KIT_RESISTORS))
    for index, (kind, w_um, l_um) in enumerate(KIT_RESISTORS):
        modelled = resistors.resistance(kind, w_um, l_um, corner)
        print(f"{corner_name} {kind} {w_um:g} x {l_um:g} um: {modelled:.2f} ohm, "
              f"ngspice {simulated[f'r{index}']:.2f} ohm")
        assert modelled == pytest.approx(simulated[f"r{index}"], rel=RESISTOR_LIMIT)


@pytest.mark.parametrize("corner_name, hand_ohm", [
    ("tt", 0.011 * 200), ("slow_hot", 0.011 * 200 * (1 + 3.8e-3 * 58)),
    ("fast_cold", 0.011 * 200 * (1 - 3.8e-3 * 67))])
def test_topmetal2_strip_by_hand(corners, resistors, corner_name, hand_ohm):
    # 11 mohm a square, 200 squares, 3800 ppm/K from 27 C
    strip = resistors.resistance("topmetal2", 10.0, 2000.0, by_name(corners, corner_name))
    assert strip == pytest.approx(hand_ohm, rel=1e-9)


# LAWS

def test_fixed_law_is_flat(laws, corners):
    assert ([point.current_a for point in laws["fixed"].values()]
            == [DEFAULTS["fixed"].reference_a] * len(corners))
    assert [point.ratio for point in laws["fixed"].values()] == [1.0] * len(corners)


@pytest.mark.parametrize("name", ["cgm_rppd", "cgm_rhigh", "ptat"])
@pytest.mark.parametrize("corner_name", ["tt", "slow_hot", "fast_cold"])
def test_cell_against_ngspice(tables, corners, laws, name, corner_name, tmp_path):
    sizes, solved = DEFAULTS[name], laws[name][corner_name]
    simulated = simulate_cell(tmp_path, by_name(corners, corner_name), sizes, solved)
    print(f"{name} {corner_name}: {solved.current_a * 1e6:.3f} uA, "
          f"gm/ID {solved.ma['gm_id']:.2f} /V; ngspice {simulated['current'] * 1e6:.3f} uA, "
          f"gm/ID {simulated['gm_id']:.2f} /V")
    assert solved.current_a == pytest.approx(simulated["current"], rel=CELL_LIMIT)
    assert solved.ma["vgs"] == pytest.approx(simulated["gate"], abs=2e-3)
    assert solved.ma["gm_id"] == pytest.approx(simulated["gm_id"], rel=0.02)


@pytest.mark.parametrize("corner_name", ["tt", "slow_hot"])
def test_topmetal2_cell_against_ngspice(tables, corners, laws, resistors, corner_name, tmp_path):
    # With Mb 0.1 % wider than Ma, the drawn pair's own current ratio sets the cell, and
    # 10 fingers of 2.002 um carry 0.118 % more than 10 of 2 um. The law takes that ratio.
    corner, solved = by_name(corners, corner_name), laws["cgm_topmetal2"][corner_name]
    ratio = drawn_ratio(tmp_path / "ratio", corner, DEFAULTS["cgm_topmetal2"], solved)
    sizes = replace(DEFAULTS["cgm_topmetal2"], k=ratio)
    table = tables.corner(corner_name)
    r_ohm = resistors.resistance(sizes.resistor, sizes.r_w_um, sizes.r_l_um, corner)
    found = generator.solve_cell(table, sizes, r_ohm, corner.vdd)
    simulated = simulate_cell(tmp_path / "cell", corner, DEFAULTS["cgm_topmetal2"], found)
    print(f"{corner_name}: drawn ratio {ratio:.6f}, {found.current_a * 1e6:.3f} uA, "
          f"ngspice {simulated['current'] * 1e6:.3f} uA")
    assert found.current_a == pytest.approx(simulated["current"], rel=CELL_LIMIT)


def test_ptat_current_by_hand_at_tt(laws, corners):
    # kT/q ln K over R. The law reads 36 % above it, for the excess described at PTAT_LIMIT
    # and because Mb's drain sits higher than Ma's, so the hand value only bounds it.
    point = laws["ptat"]["tt"]
    hand = (1.380649e-23 * (27 + 273.15) / 1.602176634e-19 * math.log(DEFAULTS["ptat"].k)
            / point.r_ohm)
    print(f"ptat tt: {point.current_a * 1e6:.3f} uA, hand {hand * 1e6:.3f} uA")
    assert hand < point.current_a < 1.5 * hand


# The drawn PMOS mirror leaves Mb with less drain voltage at 1.08 V than Ma, so the cell
# follows the supply as much as the temperature: 0.994 at slow_hot against 1.074 from kT/q ln K
# over R.
@pytest.mark.xfail(strict=True, reason="the PTAT cell with a plain PMOS mirror is not PTAT "
                   "across the corners' supplies")
@pytest.mark.parametrize("corner_name", ["slow_hot", "fast_cold"])
def test_ptat_ratio_by_hand(laws, corners, corner_name):
    tt, other = laws["ptat"]["tt"], laws["ptat"][corner_name]
    kelvin = {corner.name: corner.temp + 273.15 for corner in corners}
    hand = kelvin[corner_name] / kelvin["tt"] * tt.r_ohm / other.r_ohm
    print(f"ptat {corner_name}: ratio {other.ratio:.4f}, hand {hand:.4f}")
    assert other.ratio == pytest.approx(hand, rel=PTAT_LIMIT)


def test_ptat_is_in_weak_inversion_at_tt(laws):
    assert laws["ptat"]["tt"].ma["gm_id"] > generator.PTAT_GM_ID_MIN


@pytest.mark.parametrize("past", [False, True])
def test_ptat_just_past_weak_inversion(tables, corners, resistors, laws, monkeypatch, past):
    found = laws["ptat"]["tt"].ma["gm_id"]
    monkeypatch.setattr(generator, "PTAT_GM_ID_MIN", found * (1 + 1e-6 if past else 1 - 1e-6))
    if past:
        with pytest.raises(GeneratorError, match="short of .* weak inversion"):
            generator.law(tables, corners, DEFAULTS["ptat"], resistors)
    else:
        generator.law(tables, corners, DEFAULTS["ptat"], resistors)


def test_ratio_is_to_tt_in_either_order(tables, corners, resistors, laws):
    backward = generator.law(tables, corners[::-1], DEFAULTS["cgm_rppd"], resistors)
    assert list(backward) == [corner.name for corner in corners[::-1]]
    for name, point in laws["cgm_rppd"].items():
        assert backward[name].ratio == pytest.approx(point.ratio, rel=1e-12)
    assert backward["tt"].ratio == 1.0
    assert backward["slow_hot"].ratio != backward["fast_cold"].ratio


# ERRORS

@pytest.mark.parametrize("old, new, message", [
    ("  .param rsh_rppd  = 260.0", "  .param rsh_rppd  = 2.6.0", "cornerRES.lib:.*cannot read"),
    ("  .param rsh_rppd  = 260.0", "  .param rsh_rppd  = 26#0.0", "cornerRES.lib:.*cannot read"),
    ("  .param rsh_rppd  = 260.0", "  rsh_rppd 260.0", "cornerRES.lib:.*cannot read"),
    (".ENDL res_wcs\n", "", "cornerRES.lib:.*cannot read '.lib res_wcs_mismatch'"),
    (".ENDL res_wcs_mismatch", "", "section res_wcs_mismatch is not closed"),
])
def test_garbled_corner_library(tmp_path, old, new, message):
    with pytest.raises(GeneratorError, match=message):
        generator.Resistors(models=kit_copy(tmp_path, old=old, new=new))


def test_missing_corner_library(tmp_path):
    (tmp_path / "cornerRES.lib").unlink(missing_ok=True)
    shutil.copy(MODELS / "resistors_mod.lib", tmp_path / "resistors_mod.lib")
    with pytest.raises(GeneratorError, match="cornerRES.lib: cannot be read"):
        generator.Resistors(models=tmp_path)


def test_missing_corner_section(tables, corners, tmp_path):
    text = (MODELS / "cornerRES.lib").read_text()
    section = re.search(r"\.LIB res_wcs\n.*?\.ENDL res_wcs\n", text, re.S).group(0)
    resistors = generator.Resistors(models=kit_copy(tmp_path, old=section, new=""))
    with pytest.raises(GeneratorError, match="no section res_wcs"):
        generator.law(tables, corners, DEFAULTS["cgm_rppd"], resistors)


def test_missing_corner_parameter(tables, corners, tmp_path):
    models = kit_copy(tmp_path, old="  .param rsh_rppd  = 260.0\n", new="")
    resistors = generator.Resistors(models=models)
    with pytest.raises(GeneratorError, match="rsh_rppd"):
        generator.law(tables, corners, DEFAULTS["cgm_rppd"], resistors)


@pytest.mark.parametrize("old, new, message", [
    ("+weff=w+0.006e-6", "+weff=w+0.006u", "resistors_mod.lib:.*cannot read"),
    (".ends rppd", "", "subckt rppd is not closed"),
])
def test_garbled_resistor_library(tmp_path, old, new, message):
    with pytest.raises(GeneratorError, match=message):
        models = kit_copy(tmp_path, "resistors_mod.lib", old, new)
        generator.Resistors(models=models).resistance("rppd", 1.0, 10.0, generator.Corner(
            "tt", "tt", 1.2, 27.0, "typ", "typ"))


def test_self_heating_is_refused(corners, tmp_path):
    old = ".param w=0.5e-6 l=0.5e-6 mm_ok=1 b=0 ps=0.18e-6 trise=0 m=1 sw_et=0"
    resistors = generator.Resistors(models=kit_copy(tmp_path, "resistors_mod.lib", old,
                                                    old.replace("sw_et=0", "sw_et=1")))
    with pytest.raises(GeneratorError, match="self-heating"):
        resistors.resistance("rppd", 1.0, 10.0, corners[0])


def test_missing_r3_source(tmp_path):
    with pytest.raises(GeneratorError, match="none.va: cannot be read"):
        generator.Resistors(r3=tmp_path / "none.va")


def test_strip_without_sheet_resistance(corners, tmp_path):
    text = (KIT / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf").read_text()
    line = re.search(r"^CONDUCTOR TopMetal2 .*$", text, re.M).group(0)
    (tmp_path / "stack.itf").write_text(text.replace(line, re.sub(r"RPSQ=\S+ ", "", line)))
    with pytest.raises(GeneratorError, match="TopMetal2 has no RPSQ"):
        generator.Resistors(itf=tmp_path / "stack.itf").resistance("topmetal2", 10, 100, corners[0])


def test_resistor_the_kit_lacks(tables, corners, resistors):
    with pytest.raises(GeneratorError, match="the kit has no resistor 'nokit'"):
        generator.law(tables, corners, replace(DEFAULTS["cgm_rppd"], resistor="nokit"), resistors)


def test_root_not_bracketed(tables, corners, resistors):
    # 11 mohm leaves Vgs(Ma) above Vgs(Mb) + I R at every current of the tables
    short = replace(DEFAULTS["cgm_rppd"], resistor="topmetal2", r_w_um=10.0, r_l_um=10.0)
    with pytest.raises(GeneratorError, match="no current from .* balances the cell"):
        generator.law(tables, corners, short, resistors)


def test_no_tt_corner(tables, corners, resistors):
    with pytest.raises(GeneratorError, match="hold no tt"):
        generator.law(tables, corners[1:], DEFAULTS["cgm_rppd"], resistors)
    with pytest.raises(GeneratorError, match="hold no tt"):
        generator.law(tables, corners[1:], DEFAULTS["fixed"], resistors)


def test_table_of_another_temperature(tables, corners, resistors):
    warm = [replace(corners[0], temp=30.0)] + corners[1:]
    with pytest.raises(GeneratorError, match="holds tt at 27.0 C"):
        generator.law(tables, warm, DEFAULTS["cgm_rppd"], resistors)


@pytest.mark.parametrize("change, message", [
    (dict(k=1.0), "k must be greater than 1"),
    (dict(wa_um=0.0), "wa_um must be a number greater than 0"),
    (dict(kind="nokind"), "kind must be one of"),
])
def test_sizes_past_their_limits(tables, corners, resistors, change, message):
    with pytest.raises(GeneratorError, match=message):
        generator.law(tables, corners, replace(DEFAULTS["cgm_rppd"], **change), resistors)


def test_fixed_law_needs_a_current(tables, corners):
    with pytest.raises(GeneratorError, match="reference_a must be a number greater than 0"):
        generator.law(tables, corners, Sizes("fixed"))


@pytest.mark.parametrize("name, steps, message", [
    ("ROOT_STEPS", 2, "not found within 2 steps"),
    ("DIODE_STEPS", 1, "not settled within 1 steps"),
    ("MIRROR_STEPS", 2, "Mc copies .* not settled within 2 steps"),
])
def test_step_limits(tables, corners, resistors, monkeypatch, name, steps, message):
    monkeypatch.setattr(generator, name, steps)
    with pytest.raises(GeneratorError, match=message):
        generator.law(tables, corners, DEFAULTS["cgm_rppd"], resistors)


def test_steps_stay_within_their_limits(laws):
    for name, law in laws.items():
        for point in law.values():
            assert point.steps <= len(generator.SCAN_A) + generator.ROOT_STEPS + 2


@pytest.mark.parametrize("old, new, message", [
    ('res = "wcs"\n', "", "corner slow_hot names no resistor corner"),
    ('res = "wcs"', 'res = "nokit"', "no section res_nokit"),
])
def test_corner_without_resistor_corner(tables, resistors, tmp_path, old, new, message):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace(old, new))
    with pytest.raises(GeneratorError, match=message):
        generator.law(tables, generator.read_corners(limits), DEFAULTS["cgm_rppd"], resistors)


def test_missing_limits_file(tmp_path):
    with pytest.raises(GeneratorError, match="cannot be read"):
        generator.read_corners(tmp_path / "none.toml")


def test_missing_tables(corners, resistors, tmp_path):
    with pytest.raises(GeneratorError, match="no table of corner 'tt'"):
        generator.law(Tables(tmp_path), corners, DEFAULTS["cgm_rppd"], resistors)
