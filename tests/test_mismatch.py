import csv
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hootir import centring, drawn, mismatch, notch, spiral_capacitance, tables
from hootir.mismatch import Instance, MismatchError, Term

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
DESIGN = ROOT / "design" / "irlna.toml"
CHOICE = ROOT / "design" / "notch_bias.toml"
RECORD = ROOT / "design" / "centring.toml"
LIMITS = ROOT / "signoff" / "irlna.limits.toml"
CONFIG = ROOT / "signoff" / "irlna.toml"
CAPACITANCE = ROOT / "models" / "spiral_capacitance.toml"
EXTRACTION = ROOT / "build" / "extraction" / "notch.spice"
GENERATOR = ROOT / "build" / "xschem" / "notch_bias.spice"
VALUES = ROOT / "build" / "signoff" / "irlna.sim.zin" / "spec" / "values.csv"
KIT_FILES = (mismatch.MOS_FILE, mismatch.MOS_FORMS, mismatch.CAP_FILE, mismatch.RES_FILE)
SIM_TIMEOUT_S = 900  # a hang guard only
DECK = drawn.deck

SAMPLES = 40
CF_TERM_LIMIT = 0.10  # relative, the Cf term against the hand value
IF_SLOPE_LIMIT = 0.15  # relative, the null's slope against If by the model and by ngspice


# KIT FILES

@pytest.fixture
def kit_copy(tmp_path):
    folder = tmp_path / "models"
    folder.mkdir()
    for name in KIT_FILES:
        shutil.copy(mismatch.kit_models() / name, folder / name)
    return folder


def _edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{path.name} no longer holds {old!r}"
    path.write_text(text.replace(old, new, 1))


def test_the_coefficients_are_the_kit_files():
    found = mismatch.read_coefficients()
    text = (mismatch.kit_models() / mismatch.MOS_FILE).read_text()
    for model, prefix in mismatch.PREFIXES.items():
        for kind in mismatch.MOS_KINDS:
            value = float(re.search(rf"{prefix}_{kind}_mm\s*=\s*(\S+)", text).group(1))
            scale = 1e6 if kind in ("dw", "dl") else 1.0
            assert found.mos[model][kind] == pytest.approx(value * scale, rel=1e-12)
    cap = (mismatch.kit_models() / mismatch.CAP_FILE).read_text()
    assert found.cmim == float(re.search(r"cap_carea_mm='agauss\(1,\s*([^,]+),", cap).group(1))
    res = (mismatch.kit_models() / mismatch.RES_FILE).read_text()
    rppd = res[res.index(".subckt rppd"):]
    for kind in mismatch.RES_KINDS:
        assert found.rppd[kind] == float(re.search(rf"\+smm_{kind}=(\S+)", rppd).group(1))


def _cli(tmp_path, *extra):
    out = tmp_path / "report.txt"
    done = subprocess.run([sys.executable, "-m", "hootir", "mismatch", "--out", str(out), *extra],
                          cwd=ROOT, capture_output=True, text=True, timeout=SIM_TIMEOUT_S)
    return done, out


def _fails_and_writes_nothing(kit_copy, tmp_path, message):
    with pytest.raises(MismatchError, match=message):
        mismatch.read_coefficients(kit_copy)
    done, out = _cli(tmp_path, "--models", str(kit_copy))
    assert done.returncode == 1 and re.search(message, done.stderr)
    assert not out.exists()


def test_a_mismatch_file_without_the_coefficient_fails_and_writes_nothing(kit_copy, tmp_path):
    _edit(kit_copy / mismatch.MOS_FILE, ".param sg13g2_lv_nmos_delvto_mm", ".param unused_delvto")
    _fails_and_writes_nothing(kit_copy, tmp_path, "no coefficient sg13g2_lv_nmos_delvto_mm")


def test_a_garbled_coefficient_fails_and_writes_nothing(kit_copy, tmp_path):
    _edit(kit_copy / mismatch.MOS_FILE, "= 0.0039", "= 0.0O39")
    _fails_and_writes_nothing(kit_copy, tmp_path, "not a number")


def test_a_cap_cmim_without_its_coefficient_fails(kit_copy):
    _edit(kit_copy / mismatch.CAP_FILE, ".param cap_carea_mm='agauss(1, 0.01,",
          ".param cap_carea_mm='agauss(1, two,")
    with pytest.raises(MismatchError, match="cap_carea_mm"):
        mismatch.read_coefficients(kit_copy)


def test_a_kit_that_applies_a_term_in_another_form_fails(kit_copy):
    # Area scaling dropped from the threshold term of the nmos
    _edit(kit_copy / mismatch.MOS_FORMS, "sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12)",
          "sg13g2_lv_nmos_delvto_mm")
    with pytest.raises(MismatchError, match="form that the tool models"):
        mismatch.read_coefficients(kit_copy)


# NETLISTS

NOTCH_TEXT = """* notch
.subckt notch x inotch vdd vss
XMn1 vdd gate src vss sg13_lv_nmos w=2u l=0.5u
XMn2 src gate vdd vss sg13_lv_nmos w=2u l=0.5u
XMr inotch inotch vss vss sg13_lv_nmos w=4u l=0.5u
XMt src inotch vss vss sg13_lv_nmos w=4u l=0.5u
XCf1 src vss cap_cmim w={cf}u l=3.99u
XCn1 x vss cap_cmim w=28.63u l=28.63u
XMd vss vss vss vss sg13_lv_nmos w=2u l=0.5u
Cw1 gate vss 70f
CLfa x vss 48f
.ends notch
"""


def _notch(tmp_path, cf="3.99"):
    path = tmp_path / "notch.spice"
    path.write_text(NOTCH_TEXT.format(cf=cf))
    return path


def test_the_notch_roles_and_wiring(tmp_path):
    path = _notch(tmp_path)
    cells = mismatch.read_instances([path])
    roles = mismatch.notch_roles(cells)
    assert {role: len(items) for role, items in roles.items()} == {
        "mn": 2, "mr": 1, "mt": 1, "cf": 1, "cn": 1, "dummy": 1}
    # The spiral's end capacitance is the model's own, so only the wiring is read
    assert mismatch.read_wiring([path], mismatch.mn_source(cells)) == (
        ("cw1", "gate", "gnd", pytest.approx(70e-15)),)


@pytest.mark.parametrize("side", ["0", "-3.99"])
def test_a_unit_of_no_area_fails_and_writes_nothing(tmp_path, side):
    path = _notch(tmp_path, side)
    with pytest.raises(MismatchError, match="greater than 0"):
        mismatch.read_instances([path])
    done, out = _cli(tmp_path, "--notch", str(path))
    assert done.returncode == 1 and "greater than 0" in done.stderr
    assert not out.exists()


def test_an_instance_of_no_area_fails():
    flat = Instance("xcf1", "cap_cmim", ("src", "vss"), 0.0, 3.99)
    with pytest.raises(MismatchError, match="not greater than 0"):
        mismatch.instance_sigmas(flat, mismatch.read_coefficients())


def test_a_device_of_no_known_role_fails(tmp_path):
    path = tmp_path / "notch.spice"
    path.write_text(NOTCH_TEXT.format(cf="3.99").replace("XMd vss vss vss vss",
                                                         "XMd x vdd vss vss"))
    with pytest.raises(MismatchError, match="no known role"):
        mismatch.notch_roles(mismatch.read_instances([path]))


def test_a_wiring_net_outside_the_model_fails(tmp_path):
    path = tmp_path / "notch.spice"
    path.write_text(NOTCH_TEXT.format(cf="3.99").replace("Cw1 gate vss", "Cw1 gate stray"))
    cells = mismatch.read_instances([path])
    with pytest.raises(MismatchError, match="stray"):
        mismatch.read_wiring([path], mismatch.mn_source(cells))


def test_the_kit_sigmas_of_one_instance():
    coefficients = mismatch.read_coefficients()
    nmos = coefficients.mos["sg13_lv_nmos"]
    one = mismatch.instance_sigmas(Instance("xm", "sg13_lv_nmos", (), 8.0, 0.5, 2), coefficients)
    assert one["delvto"] == pytest.approx(nmos["delvto"] / 2.0)  # sqrt(8 x 0.5 um^2)
    assert one["dl"] == pytest.approx(nmos["dl"] / 0.5)
    unit = mismatch.instance_sigmas(Instance("xc", "cap_cmim", (), 4.0, 4.0), coefficients)
    assert unit["area"] == pytest.approx(coefficients.cmim / 4.0)


# TERMS

def _terms(order):
    big = Term("mr", "delvto", 2, 2e-3, 1e9, "If")  # 1.41 MHz
    small = Term("cf", "area", 29, 2.5e-3, 4e8, "direct")  # 0.19 MHz
    return [big, small] if order else [small, big]


@pytest.mark.parametrize("order", [True, False])
def test_the_largest_term_is_named_in_either_order(order):
    terms = _terms(order)
    assert mismatch.largest(terms).role == "mr"
    assert mismatch.total_hz(terms) == pytest.approx(math.hypot(*[t.sigma_hz for t in terms]))
    assert sum(mismatch.shares(terms)) == pytest.approx(1.0)


def test_no_terms_fail():
    with pytest.raises(MismatchError):
        mismatch.largest([])


def test_the_window_fraction_and_margin():
    window = (4185e6, 4315e6)
    # Edges 1.6449 sigma either side of the null hold 90 % of parts
    assert mismatch.inside_fraction(4250e6, 65e6 / 1.644854, window) == pytest.approx(0.90, abs=1e-6)
    # A null just inside and just outside three sigma of the nearer edge
    assert mismatch.margin_hz(4185e6 + 3 * 2e6 + 1e3, 2e6, window) > 0
    assert mismatch.margin_hz(4185e6 + 3 * 2e6 - 1e3, 2e6, window) < 0
    assert mismatch.margin_hz(4315e6 - 3 * 2e6 - 1e3, 2e6, window) > 0
    with pytest.raises(MismatchError):
        mismatch.inside_fraction(4250e6, 0.0, window)


def test_the_sample_interval_by_the_chi_square_table():
    # chi-square of 39 degrees of freedom: 25.695 at 5 %, 54.572 at 95 %
    low, high = mismatch.sample_interval(1.0, SAMPLES)
    assert low == pytest.approx(math.sqrt(25.695 / 39), rel=1e-4)
    assert high == pytest.approx(math.sqrt(54.572 / 39), rel=1e-4)


# THE DRAWN NOTCH

@pytest.fixture(scope="module")
def spread():
    for path in (TABLES / "tt.npz", EXTRACTION, GENERATOR):
        if not path.is_file():
            pytest.fail(f"{path} is missing: make signoff and make tables build it")
    model = centring.build(DESIGN, CHOICE, tables.Tables(TABLES), LIMITS, CONFIG,
                           spiral_capacitance.load(CAPACITANCE))
    bench = mismatch.read_bench([EXTRACTION], [GENERATOR])
    return mismatch.Spread(model, RECORD, bench, mismatch.read_coefficients())


@pytest.fixture(scope="module")
def tt(spread):
    return spread.corner(spread.model.tt)


def _bench_sigma(*flags):
    """The sigma that the row notch_null_spread prints from a fresh run of the zin bench."""
    VALUES.unlink(missing_ok=True)
    done = subprocess.run(["signoff", "sim", "signoff/irlna.toml", "zin", "--corner", "tt",
                           *flags], cwd=ROOT, capture_output=True, text=True,
                          timeout=SIM_TIMEOUT_S)
    # On the schematic the binding null row misses and the command exits 1 (see below)
    assert done.returncode == 0 or ("missed on the schematic" in done.stdout
                                    and done.returncode == 1), done.stdout[-2000:] + done.stderr[-2000:]
    assert VALUES.is_file(), f"signoff sim left no {VALUES}"
    with VALUES.open() as handle:
        rows = [row for row in csv.DictReader(handle) if row["row"] == "notch_null_spread"]
    assert len(rows) == 1, f"{VALUES} holds {len(rows)} rows notch_null_spread"
    assert f"sigma of {SAMPLES} samples" in rows[0]["where"]
    return float(rows[0]["value"]) * 1e6


@pytest.fixture(scope="module")
def monte_carlo():
    return _bench_sigma()


def test_the_predicted_sigma_meets_the_monte_carlo_sigma(tt, monte_carlo):
    found, _ = tt
    low, high = mismatch.sample_interval(found.sigma_hz, SAMPLES)
    assert low <= monte_carlo <= high, (
        f"Monte Carlo sigma {monte_carlo / 1e6:.3f} MHz, the tool's {found.sigma_hz / 1e6:.3f} "
        f"MHz, whose 90 % interval of {SAMPLES} samples is {low / 1e6:.3f} to {high / 1e6:.3f}")


def test_the_largest_term_is_the_mirror_threshold(tt):
    found, _ = tt
    term = mismatch.largest(found.terms)
    assert (term.role, term.kind) == ("mr", "delvto")


def _scaled_cf(tmp_path, scale):
    """The extraction with every Cf unit's capacitance scaled, the side solved from the
    kit's area and perimeter terms."""
    corner = next(c for c in notch.read_corners(LIMITS) if c.name == "tt")
    text = EXTRACTION.read_text()
    source = mismatch.mn_source(mismatch.read_instances([EXTRACTION]))
    unit = mismatch.one_size("cf", mismatch.notch_roles(mismatch.read_instances([EXTRACTION]))["cf"])
    side = centring.side_for(scale * notch.mim_capacitance(unit.w_um, unit.l_um, corner), corner)
    pattern = re.compile(rf"^(X\S+ {re.escape(source)} vss cap_cmim) l=\S+ w=\S+", re.M | re.I)
    text, count = pattern.subn(rf"\1 l={side:.6f}u w={side:.6f}u", text)
    path = tmp_path / f"notch_{scale}.spice"
    path.write_text(text)
    return path, count


def _null(tmp_path, name, notch_path, monkeypatch=None, extra=""):
    views = drawn.views(ROOT / "build")
    views = drawn.Views(notch_path, views.generator, views.spiral_model)
    corner = next(c for c in notch.read_corners(LIMITS) if c.name == "tt")
    if extra:
        # One more source into inotch, with the deck's own lines kept
        def deck(corner, found, setting):
            return DECK(corner, found, setting).replace(
                "xdut x inotch vdut 0 notch", "xdut x inotch vdut 0 notch\n" + extra)

        monkeypatch.setattr(drawn, "deck", deck)
    return drawn.run_corner(tmp_path / name, corner, views, 4)


def test_the_cf_term_by_hand(tmp_path, tt, spread):
    """Cf's term is f/2 times the branch's share of Cf times the kit's sigma of one unit
    over the root of the count; the share is read from two ngspice runs with Cf 1 % apart."""
    found, _ = tt
    term = next(t for t in found.terms if t.role == "cf")
    nulls = {}
    for scale in (0.99, 1.01):
        path, count = _scaled_cf(tmp_path, scale)
        nulls[scale] = _null(tmp_path, f"cf_{scale}", path).f_hz
    assert count == spread.drawn.cf_units
    share = -2 * math.log(nulls[1.01] / nulls[0.99]) / math.log(1.01 / 0.99)
    text = (mismatch.kit_models() / mismatch.CAP_FILE).read_text()
    kit = float(re.search(r"cap_carea_mm='agauss\(1,\s*([^,]+),", text).group(1))
    side = spread.drawn.cf_unit_um
    hand = found.null_hz * 0.5 * share * kit / side / math.sqrt(count)
    assert term.sigma_hz == pytest.approx(hand, rel=CF_TERM_LIMIT)


def test_the_null_moves_with_if_as_ngspice_shows(tmp_path, tt, spread, monkeypatch):
    """A current of 1 % of the mirror's reference, into and out of inotch, moves If by about
    1 %; the null's slope against ln If by the model against that of ngspice."""
    _, slopes = tt
    reference = spread.measured["tt"].if_a / spread.chain.sizes["mt"]["w_um"] * \
        spread.chain.sizes["mr"]["w_um"]
    runs = {}
    for sign in (-1, 1):
        extra = f"Iextra vdd inotch dc {sign * 0.01 * reference:.6e}"
        runs[sign] = _null(tmp_path, f"if_{sign}", EXTRACTION, monkeypatch, extra)
    ngspice = ((runs[1].f_hz - runs[-1].f_hz)
               / math.log(runs[1].if_a / runs[-1].if_a))
    assert slopes["if"] == pytest.approx(ngspice, rel=IF_SLOPE_LIMIT)


# R10: THE SCHEMATIC'S INSTANCES

def test_the_spread_follows_the_instance_form(spread, tt):
    """On the schematic's netlists Mn is one device of 182 fingers, whose length offset the
    kit draws once for all of them. The sign-off's schematic run of the same bench, and the
    tool on the schematic's instances, must agree as well as on the extraction."""
    schematic = ROOT / "build" / "xschem" / "notch.spice"
    # The schematic lacks the wiring that the centring corrected for, so its null lies above
    # the window and the binding row makes the command exit 1
    monte_carlo = _bench_sigma("--schematic")
    bench = mismatch.read_bench([schematic], [GENERATOR])
    found, _ = mismatch.Spread(spread.model, RECORD, bench, spread.coefficients).corner(
        spread.model.tt)
    low, high = mismatch.sample_interval(found.sigma_hz, SAMPLES)
    assert low <= monte_carlo <= high
    # The single length offset of Mn is the largest term, several times the extraction's
    assert (mismatch.largest(found.terms).role, mismatch.largest(found.terms).kind) == ("mn", "dl")
    assert found.sigma_hz > 2 * tt[0].sigma_hz
