import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest
from scipy.optimize import brentq

from hootir import generator, notch
from hootir.sizes import output_ratio, read_sizes
from hootir.tables import Tables

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LIMITS = ROOT / "signoff" / "irlna.limits.toml"
FIGURES = ("if_nominal_ma", "if_maximum_ma")
LAW_LIMIT = 0.05  # relative, bench against the tool
CORE_LIMIT = 0.01  # relative, the sizes' core current against the law at tt
SPAN_INSET = 1e-3  # relative, keeps the search of If off the ends of the tables
TIMEOUT_S = 120  # a hang guard only


@pytest.fixture(scope="module")
def sizes():
    return read_sizes(ROOT / "design" / "sizes.toml")


@pytest.fixture(scope="module")
def tables():
    return Tables(ROOT / "build" / "tables")


def drawn_law(sizes):
    """The law's cell with the resistor that the centring drew, which sets its current."""
    cell = sizes["notch_bias"]
    return replace(generator.DEFAULTS[cell["law"]], r_l_um=cell["rs"]["l_um"])


@pytest.fixture(scope="module")
def law(tables, sizes):
    return generator.law(tables, generator.read_corners(LIMITS), drawn_law(sizes))


@pytest.fixture(scope="module")
def points(tables, sizes):
    return notch.OperatingPoints(tables, sizes, notch.read_corners(LIMITS))


# BENCH

def netlist_bench(folder):
    """The deck that xschem writes for tb_bias, with the committed cells below it."""
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    environment = dict(os.environ, HOME=str(home), PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    library = f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{ROOT / 'xschem'}"
    done = subprocess.run(["xschem", "--rcfile", str(KIT / "libs.tech" / "xschem" / "xschemrc"),
                           "--tcl", library, "-n", "-s", "-q", "-x", "-o", str(folder),
                           str(ROOT / "xschem" / "tb_bias.sch")],
                          env=environment, capture_output=True, text=True, timeout=TIMEOUT_S)
    assert done.returncode == 0, done.stderr
    deck = folder / "tb_bias.spice"
    assert deck.is_file(), "xschem wrote no tb_bias.spice"
    return deck.read_text()


def run_bench(folder, netlist, corner):
    """What the bench prints at a corner of the specification, as name = value."""
    options = tomllib.loads((ROOT / "signoff" / "irlna.toml").read_text())["spice"]["options"]
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "bench.sp").write_text("\n".join([
        f"* bias bench at {corner['name']}",
        f".lib cornerMOSlv.lib mos_{corner['process']}",
        f".lib cornerRES.lib res_{corner['res']}",
        f".lib cornerCAP.lib cap_{corner['cap']}",
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']:g}",
        f".option {options}",
        netlist]))
    environment = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=TIMEOUT_S)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output[-2000:]
    assert not re.search(r"error|singular|failed", output, re.IGNORECASE), output[-2000:]
    printed = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.MULTILINE))
    missing = [name for name in FIGURES if name not in printed]
    assert not missing, f"the bench printed no {', '.join(missing)} at {corner['name']}"
    return {name: float(printed[name]) for name in FIGURES}


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The bench's figures at a corner, each corner run once in its own folder."""
    netlist = netlist_bench(tmp_path_factory.mktemp("netlist"))
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    figures = {}

    def at(name):
        if name not in figures:
            figures[name] = run_bench(tmp_path_factory.mktemp(name), netlist, corners[name])
        return figures[name]
    return at


# PREDICTION

def predicted_if_a(law, points, sizes, corner_name):
    """If that takes from Mr the law's current times the output mirror's ratio."""
    generator_sizes = sizes["notch_bias"]
    iref_a = law[corner_name].current_a * output_ratio(generator_sizes, generator_sizes["nominal"])
    # The search stays within a factor of two of Iref times the width ratio of Mt and Mr,
    # since Mt and Mr leave the tables near the low end of the span of Mn
    guess = iref_a * sizes["mt"]["w_um"] / sizes["mr"]["w_um"]
    low, high = points.span_a(corner_name)
    low, high = max(low * (1 + SPAN_INSET), guess / 2), min(high * (1 - SPAN_INSET), guess * 2)
    return brentq(lambda if_a: points.bias(corner_name, if_a)["iref_a"] - iref_a, low, high,
                  xtol=1e-12)


# TESTS

def test_generator_sizes_are_those_of_its_law(sizes):
    drawn = sizes["notch_bias"]
    ma, mb, rs, md = drawn["ma"], drawn["mb"], drawn["rs"], drawn["md"]
    assert mb["l_um"] == ma["l_um"]
    cell = generator.Sizes(generator.DEFAULTS[drawn["law"]].kind, ma["l_um"], ma["w_um"],
                           mb["w_um"] / ma["w_um"], rs["model"], rs["w_um"], rs["l_um"],
                           p_w_um=md["w_um"], p_l_um=md["l_um"])
    assert cell == drawn_law(sizes)


def test_core_current_of_the_sizes_is_the_law(law, sizes):
    core_ua = sizes["notch_bias"]["core_ua"]
    assert law["tt"].current_a * 1e6 == pytest.approx(core_ua, rel=CORE_LIMIT)


@pytest.mark.parametrize("corner_name", ["tt", "slow_hot", "fast_cold"])
def test_bench_prints_both_figures(bench, corner_name):
    figures = bench(corner_name)
    print(f"{corner_name}: {figures}")
    assert 0 < figures["if_nominal_ma"] < figures["if_maximum_ma"]


@pytest.mark.parametrize("corner_name", ["tt", "slow_hot"])
def test_nominal_current_against_law(bench, law, points, sizes, corner_name):
    measured = bench(corner_name)["if_nominal_ma"] * 1e-3
    predicted = predicted_if_a(law, points, sizes, corner_name)
    print(f"{corner_name}: bench {measured * 1e3:.5f} mA, law {predicted * 1e3:.5f} mA, "
          f"{measured / predicted - 1:+.2%}")
    assert measured == pytest.approx(predicted, rel=LAW_LIMIT)
