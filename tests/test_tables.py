import json
import os
import re
import shutil
import struct
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from hootir.__main__ import main
from hootir.tables import (CAPACITANCES, STORED, TABLE_FORMAT, CornerTable, Tables, TableError,
                           check_log, gate_noise, pack, read_raw, read_sweep, render_deck,
                           sweep_sets, write_table)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SMALL = CASES / "tables_small"
BUILT = ROOT / "build" / "tables"
SWEEP = ROOT / "design" / "tables.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


# NGSPICE

def run_deck(template, folder, **values):
    """Run one of the decks in tests/cases and return what it printed as name = value."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text((CASES / template).read_text().format(**values))
    environment = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not re.search(r"error", result.stdout + result.stderr, re.IGNORECASE), result.stdout
    printed = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return {name: float(value.split(",")[0]) for name, value in printed.items()}


def device_deck(model, l_um, vgs, vds, vsb, corner="tt", process="tt", temp=27, w_um=None, ng=None):
    # Magnitudes become node voltages of the right sign for each model, on the table's form
    sign = -1 if model.endswith("pmos") else 1
    form = read_sweep(SWEEP)
    return dict(process=process, temp=temp, vg=sign * vgs, vd=sign * vds, vb=-sign * vsb,
                model=model, w_um=f"{w_um or form.w_um:g}", l_um=l_um, ng=ng or form.ng,
                frequency="1e8")


@pytest.fixture(scope="module")
def built():
    path = BUILT / "tt.npz"
    assert path.exists(), f"{path} is missing: run make tables first"
    return CornerTable(path)


# R1: TOTAL GATE CAPACITANCE

def test_r1_gate_capacitance_against_ac_deck(built, tmp_path):
    point = built.point("sg13_lv_nmos", 0.13, 0.6, 0.0, vgs=0.55)
    printed = run_deck("one_device.sp", tmp_path, **device_deck("sg13_lv_nmos", 0.13, 0.55, 0.6, 0.0))
    assert point["cgg"] == pytest.approx(printed["cgg_ac"], rel=0.01)
    # The plan's figure is for one device of 10 um in 5 fingers
    plan = run_deck("one_device.sp", tmp_path / "plan",
                    **device_deck("sg13_lv_nmos", 0.13, 0.55, 0.6, 0.0, w_um=10, ng=5))
    assert plan["cgg_ac"] == pytest.approx(12.4e-15, rel=0.01)


def test_r1_op_cgg_leaves_out_overlap(built, tmp_path):
    point = built.point("sg13_lv_nmos", 0.13, 0.6, 0.0, vgs=0.55)
    printed = run_deck("one_device.sp", tmp_path, **device_deck("sg13_lv_nmos", 0.13, 0.55, 0.6, 0.0))
    assert printed["cgg_op"] < point["cgg"] / 3


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_capacitances_against_driven_terminals(built, tmp_path, model):
    # The table takes the source column from the others; this deck drives the source itself
    point = built.point(model, 0.5, 0.6, 0.4, vgs=0.7)
    printed = run_deck("one_device.sp", tmp_path, **device_deck(model, 0.5, 0.7, 0.6, 0.4))
    for name in ("cgg", "csg", "cgd", "cgs", "cgb", "csb", "cdb"):
        assert point[name] == pytest.approx(printed[f"{name}_ac"], rel=0.01), name


# OPERATING POINT

@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_gm_id_against_op(built, tmp_path, model):
    point = built.point(model, 0.5, 0.6, 0.0, gm_id=12.0)
    assert point["gm_id"] == pytest.approx(12.0, rel=1e-6)
    printed = run_deck("one_device.sp", tmp_path, **device_deck(model, 0.5, point["vgs"], 0.6, 0.0))
    assert printed["gm_op"] / printed["id_op"] == pytest.approx(12.0, rel=0.01)
    assert point["id"] == pytest.approx(printed["id_op"], rel=0.01)


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_point_off_the_grid_against_op(built, tmp_path, model):
    # Off the grid in length, Vds and Vsb the current density carries a few percent
    point = built.point(model, 0.6, 0.62, 0.3, gm_id=12.0)
    printed = run_deck("one_device.sp", tmp_path, **device_deck(model, 0.6, point["vgs"], 0.62, 0.3))
    assert printed["gm_op"] / printed["id_op"] == pytest.approx(12.0, rel=0.01)
    assert point["id"] == pytest.approx(printed["id_op"], rel=0.03)
    assert point["cgg"] == pytest.approx(printed["cgg_ac"], rel=0.03)


def test_r7_drain_current_against_op(built, tmp_path):
    high = built.point("sg13_lv_nmos", 0.13, 1.2, 0.0, vgs=0.6)
    low = built.point("sg13_lv_nmos", 0.13, 0.5, 0.0, vgs=0.6)
    printed_high = run_deck("one_device.sp", tmp_path / "high",
                            **device_deck("sg13_lv_nmos", 0.13, 0.6, 1.2, 0.0))
    printed_low = run_deck("one_device.sp", tmp_path / "low",
                           **device_deck("sg13_lv_nmos", 0.13, 0.6, 0.5, 0.0))
    assert high["id"] == pytest.approx(printed_high["id_op"], rel=0.01)
    assert low["id"] == pytest.approx(printed_low["id_op"], rel=0.01)
    assert high["id"] / low["id"] == pytest.approx(printed_high["id_op"] / printed_low["id_op"],
                                                   rel=0.01)
    # The ratio is the mirror error of the design review's R7 finding
    assert high["id"] / low["id"] > 1.25


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_conductances_against_op(built, tmp_path, model):
    point = built.point(model, 0.13, 1.2, 0.0, vgs=0.6)
    printed = run_deck("one_device.sp", tmp_path, **device_deck(model, 0.13, 0.6, 1.2, 0.0))
    for name in ("gm", "gds", "gmb"):
        assert point[name] == pytest.approx(printed[f"{name}_op"], rel=0.01), name


def test_ft_against_hand_value(built, tmp_path):
    point = built.point("sg13_lv_nmos", 0.13, 0.6, 0.0, vgs=0.55)
    printed = run_deck("one_device.sp", tmp_path, **device_deck("sg13_lv_nmos", 0.13, 0.55, 0.6, 0.0))
    hand = printed["gm_op"] / (2 * np.pi * printed["cgg_ac"])
    assert point["ft"] == pytest.approx(hand, rel=0.01)
    assert 15e9 < point["ft"] < 25e9


def test_gate_resistance_against_ac(built, tmp_path):
    point = built.point("sg13_lv_nmos", 0.13, 0.6, 0.0, vgs=0.55)
    printed = run_deck("one_device.sp", tmp_path, **device_deck("sg13_lv_nmos", 0.13, 0.55, 0.6, 0.0))
    assert point["rg"] == pytest.approx(printed["rg_ac"], rel=0.05)


def test_drain_noise_against_noise_analysis(built, tmp_path):
    point = built.point("sg13_lv_nmos", 0.13, 0.6, 0.0, vgs=0.55)
    printed = run_deck("one_device_noise.sp", tmp_path,
                       **device_deck("sg13_lv_nmos", 0.13, 0.55, 0.6, 0.0))
    assert point["sid"] == pytest.approx(printed["sid_noise"], rel=0.05)


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_gate_noise_against_op(built, tmp_path, model):
    point = built.point(model, 0.13, 0.6, 0.0, vgs=0.55)
    printed = run_deck("one_device_gate_noise.sp", tmp_path,
                       **device_deck(model, 0.13, 0.55, 0.6, 0.0))
    for name in ("sid", "sig", "cigid"):
        assert point[name] == pytest.approx(printed[f"{name}_op"], rel=1e-6), name
    # The model evaluates sig at 1 kHz, so it rises as f squared from there
    assert gate_noise(point, 5.25e9) == pytest.approx(point["sig"] * 5.25e6 ** 2, rel=1e-12)


def test_corner_follows_its_process(tmp_path):
    # slow_hot must hold the ss models at 85 C: its current sits well under tt at equal bias
    tables = Tables(BUILT)
    slow = tables.point("slow_hot", "sg13_lv_nmos", 0.13, 0.6, 0.0, vgs=0.55)
    printed = run_deck("one_device.sp", tmp_path, **device_deck(
        "sg13_lv_nmos", 0.13, 0.55, 0.6, 0.0, process="ss", temp=85))
    assert slow["id"] == pytest.approx(printed["id_op"], rel=0.01)
    typical = tables.point("tt", "sg13_lv_nmos", 0.13, 0.6, 0.0, vgs=0.55)
    assert slow["id"] < 0.9 * typical["id"]


def test_skewed_corners():
    # sf is slow nmos and fast pmos at 27 C, and fs the other way round
    tables = Tables(BUILT)
    current = {(corner, model): tables.point(corner, model, 0.5, 0.6, 0.0, vgs=0.7)["id"]
               for corner in ("tt", "sf", "fs") for model in ("sg13_lv_nmos", "sg13_lv_pmos")}
    assert current["sf", "sg13_lv_nmos"] < 0.95 * current["tt", "sg13_lv_nmos"]
    assert current["sf", "sg13_lv_pmos"] > 1.05 * current["tt", "sg13_lv_pmos"]
    assert current["fs", "sg13_lv_nmos"] > 1.05 * current["tt", "sg13_lv_nmos"]
    assert current["fs", "sg13_lv_pmos"] < 0.95 * current["tt", "sg13_lv_pmos"]


# SWEEP FILE

def test_project_sweep_covers_the_specification_corners():
    sweep = read_sweep(SWEEP)
    limits = tomllib.loads((ROOT / "signoff" / "irlna.limits.toml").read_text())
    for corner in limits["corner"]:
        swept = sweep.corner(corner["name"])
        assert swept.process == corner["process"] and swept.temp == corner["temp"]
    assert {"sf", "fs"} <= set(sweep.corners)
    assert sweep.l_um[0] == 0.13 and sweep.l_um[-1] == 2.0
    for axis in (sweep.vgs, sweep.vds):
        assert axis[0] == 0.0 and axis[-1] == 1.32


def test_range_ends_with_stop():
    sweep = read_sweep(SWEEP)
    assert len(sweep.vgs) == 54 and 0.55 in sweep.vgs and sweep.vgs[-2:] == (1.3, 1.32)


def sweep_edit(tmp_path, old, new):
    text = SWEEP.read_text()
    assert old in text
    path = tmp_path / "sweep.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', "kit: must be 'ihp-sg13g2', got 'nokit'"),
    ("l_um = [0.13,", "l_um = [0.12,", "grid.l_um: points must lie in 0.13 to 2"),
    ("1.4, 2.0]", "1.4, 2.01]", "grid.l_um: points must lie in 0.13 to 2"),
    ("vsb = [0.0, 0.2,", "vsb = [0.0, 0.0,", "grid.vsb: points must rise"),
    ("step = 0.025", "step = 0.0", "grid.vgs: a range needs stop > start and step > 0"),
    ("step = 0.025", "step = 0.001", "grid.vgs: more than 400 points"),
    ("stop = 1.32, step = 0.025", "stop = 1.33, step = 0.025", "grid.vgs: points must lie"),
    ('process = "ss"', 'process = "xx"', "corner slow_hot: process must be one of"),
    ("temp = 85", "temp = 151", "corner slow_hot: temp must be a number from -55 to 150"),
    ('name = "sf"', 'name = "tt"', "corner.name: 'tt' must be a new plain name"),
    ("ng = 20", "ng = 0", "form.ng: must be a positive integer"),
    ("rfmode = 0", "rfmode = 2", "form.rfmode: must be 0 or 1"),
    ("frequency_hz = 1.0e7", "frequency_hz = -1.0", "frequency_hz: must be a number greater"),
    ('"sg13_lv_pmos"]', '"sg13_hv_pmos"]', "models: must be a list of"),
    ('"sg13_lv_pmos"]', '"sg13_lv_nmos"]', "models: must be a list of"),
    ("[form]", "extra = 1\n[form]", "extra: unknown key"),
    ("frequency_hz = 1.0e7", "frequency_hz = 1.0e7 x", "not valid TOML"),
])
def test_bad_sweep(tmp_path, old, new, message):
    with pytest.raises(TableError, match=re.escape(message)):
        read_sweep(sweep_edit(tmp_path, old, new))


def test_missing_sweep():
    with pytest.raises(TableError, match="no_such.toml: cannot be read"):
        read_sweep(CASES / "no_such.toml")


# DECK

def test_deck_loads_the_corner_once():
    sweep = read_sweep(SWEEP)
    deck = render_deck(sweep, "slow_hot", "sweep.raw")
    assert re.findall(r"^\.lib .*$", deck, re.MULTILINE) == [".lib cornerMOSlv.lib mos_ss"]
    assert ".temp 85.0\n" in deck
    instances = re.findall(r"^x\d+[gdb] .* (sg13_lv_\w+) w=40u l=(\S+) ng=20 rfmode=0$", deck,
                           re.MULTILINE)
    assert len(instances) == 3 * len(sweep_sets(sweep)) == 3 * 2 * 10 * 6
    assert "set num_threads=1" in deck


def test_deck_of_unknown_corner():
    with pytest.raises(TableError, match="corner 'nosuch' is not swept"):
        render_deck(read_sweep(SWEEP), "nosuch", "sweep.raw")


# PACKING

@pytest.fixture(scope="module")
def tiny(tmp_path_factory):
    """A sweep of one length and one Vsb at two Vds and three Vgs, run through ngspice."""
    folder = tmp_path_factory.mktemp("tiny")
    text = SWEEP.read_text()
    for old, new in (("l_um = [0.13, 0.16, 0.2, 0.25, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0]", "l_um = [0.5]"),
                     ("vsb = [0.0, 0.2, 0.4, 0.6, 0.8, 1.0]", "vsb = [0.4]"),
                     ("vds = [0.0, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, "
                      "1.1, 1.2, 1.32]", "vds = [0.3, 0.9]"),
                     ("vgs = { start = 0.0, stop = 1.32, step = 0.025 }", "vgs = [0.4, 0.7, 1.0]")):
        assert old in text
        text = text.replace(old, new)
    (folder / "sweep.toml").write_text(text)
    sweep = read_sweep(folder / "sweep.toml")
    (folder / "sweep.sp").write_text(render_deck(sweep, "tt", "sweep.raw"))
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=120)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0
    return sweep, folder


def test_tiny_sweep_packs(tiny, tmp_path):
    sweep, folder = tiny
    check_log(folder / "ngspice.log")
    meta, axes, arrays = pack(sweep, "tt", folder / "sweep.raw")
    assert meta["corner"] == "tt" and meta["generator"].startswith("hootir tables-pack from ")
    assert arrays["sg13_lv_nmos"]["id"].shape == (1, 1, 2, 3)
    assert np.all(np.diff(arrays["sg13_lv_nmos"]["id"], axis=3) > 0)
    write_table(tmp_path / "tt.npz", meta, axes, arrays)
    table = CornerTable(tmp_path / "tt.npz")
    assert table.point("sg13_lv_pmos", 0.5, 0.9, 0.4, vgs=0.7)["id"] == pytest.approx(
        arrays["sg13_lv_pmos"]["id"][0, 0, 1, 1])


def raw_plots(path):
    """Byte ranges of the plots in a raw file."""
    data = path.read_bytes()
    starts = [match.start() for match in re.finditer(rb"Title: ", data)]
    return data, [data[a:b] for a, b in zip(starts, starts[1:] + [len(data)])]


def test_pack_refuses_a_missing_point(tiny, tmp_path):
    sweep, folder = tiny
    data, plots = raw_plots(folder / "sweep.raw")
    (tmp_path / "sweep.raw").write_bytes(b"".join(plots[:-1]))
    with pytest.raises(TableError, match="6 plots where the sweep writes 7"):
        pack(sweep, "tt", tmp_path / "sweep.raw")


def test_pack_refuses_a_repeated_point(tiny, tmp_path):
    # A point that failed and left the plot before it in its place shows the wrong Vgs
    sweep, folder = tiny
    data, plots = raw_plots(folder / "sweep.raw")
    (tmp_path / "sweep.raw").write_bytes(b"".join(plots[:3] + [plots[2]] + plots[4:]))
    with pytest.raises(TableError, match="vgs is 0.7 V, not as swept"):
        pack(sweep, "tt", tmp_path / "sweep.raw")


def test_pack_refuses_a_cut_raw_file(tiny, tmp_path):
    sweep, folder = tiny
    data = (folder / "sweep.raw").read_bytes()
    (tmp_path / "sweep.raw").write_bytes(data[:-100])
    with pytest.raises(TableError, match="data is cut off"):
        pack(sweep, "tt", tmp_path / "sweep.raw")


def raw_with_value(path, plot, name, value):
    """The raw file at path with the real part of one vector in one plot set to value."""
    data, plots = raw_plots(path)
    chunk = plots[plot]
    header, _, _ = chunk.partition(b"Binary:\n")
    names = [found.decode() for found in re.findall(rb"^\t\d+\t(\S+)\t", header, re.MULTILINE)]
    # ngspice labels some saved parameters as i(...) or v(...)
    index, = (k for k, found in enumerate(names) if found in (name, f"i({name})", f"v({name})"))
    width = 16 if b"complex" in header else 8
    start = sum(len(item) for item in plots[:plot]) + len(header) + len(b"Binary:\n")
    offset = start + index * width
    return data[:offset] + struct.pack("<d", value) + data[offset + 8:]


@pytest.mark.parametrize("name, value, message", [
    ("@n.x0g.nsg13_lv_nmos[cigid]", 1.0 + 1e-9, "sg13_lv_nmos cigid lies outside 0 to 1"),
    ("@n.x0g.nsg13_lv_nmos[cigid]", -1e-9, "sg13_lv_nmos cigid lies outside 0 to 1"),
    ("@n.x1g.nsg13_lv_pmos[sig]", -1e-45, "sg13_lv_pmos sig is negative"),
    ("@n.x1g.nsg13_lv_pmos[sig]", np.nan, "sg13_lv_pmos sig holds values that are not finite"),
])
def test_pack_refuses_garbled_gate_noise(tiny, tmp_path, name, value, message):
    sweep, folder = tiny
    (tmp_path / "sweep.raw").write_bytes(raw_with_value(folder / "sweep.raw", 4, name, value))
    with pytest.raises(TableError, match=re.escape(message)):
        pack(sweep, "tt", tmp_path / "sweep.raw")


@pytest.mark.parametrize("name, value", [("@n.x0g.nsg13_lv_nmos[cigid]", 1.0),
                                         ("@n.x0g.nsg13_lv_nmos[cigid]", 0.0),
                                         ("@n.x1g.nsg13_lv_pmos[sig]", 0.0)])
def test_pack_takes_gate_noise_at_its_limits(tiny, tmp_path, name, value):
    sweep, folder = tiny
    (tmp_path / "sweep.raw").write_bytes(raw_with_value(folder / "sweep.raw", 4, name, value))
    _, _, arrays = pack(sweep, "tt", tmp_path / "sweep.raw")
    model = name.partition(".n")[2].partition("[")[0]
    quantity = name.partition("[")[2].rstrip("]")
    # Plot 4 is the second Vds and the first Vgs
    assert arrays[model][quantity][0, 0, 1, 0] == value


@pytest.mark.parametrize("name", [b"[sig]", b"[cigid]"])
def test_pack_refuses_a_raw_file_without_gate_noise(tiny, tmp_path, name):
    sweep, folder = tiny
    data = (folder / "sweep.raw").read_bytes()
    assert name in data
    (tmp_path / "sweep.raw").write_bytes(data.replace(name, name[:-2] + b"x]"))
    message = f"no vector @n.x0g.nsg13_lv_nmos{name.decode()}"
    with pytest.raises(TableError, match=re.escape(message)):
        pack(sweep, "tt", tmp_path / "sweep.raw")


def test_pack_refuses_another_sweep(tiny, tmp_path):
    sweep, folder = tiny
    with pytest.raises(TableError, match="plots where the sweep writes"):
        pack(read_sweep(SWEEP), "tt", folder / "sweep.raw")


@pytest.mark.parametrize("old, new, message", [
    (b"No. Variables: ", b"No. Variables: x", "no readable 'No. Variables'"),
    (b"No. Points: 1", b"No. Points: 2", "plot 2: does not begin with a title"),
    (b"Binary:", b"Values:", "is ASCII, and the sweep writes binary"),
    (b"Variables:\n\t0\t", b"Variables:\n\t0", "garbled variable line"),
    (b"\t1\trg_0\t", b"\t1\n", "garbled variable line"),
])
def test_garbled_raw_file(tiny, tmp_path, old, new, message):
    data = (tiny[1] / "sweep.raw").read_bytes()
    assert old in data
    (tmp_path / "sweep.raw").write_bytes(data.replace(old, new, 1))
    with pytest.raises(TableError, match=re.escape(message)):
        read_raw(tmp_path / "sweep.raw")


def test_raw_file_cut_in_its_header(tiny, tmp_path):
    data = (tiny[1] / "sweep.raw").read_bytes()
    (tmp_path / "sweep.raw").write_bytes(data[:data.index(b"Variables:") + 20])
    with pytest.raises(TableError, match="plot 1: header is cut off"):
        read_raw(tmp_path / "sweep.raw")


def test_missing_raw_file(tmp_path):
    with pytest.raises(TableError, match="cannot be read"):
        read_raw(tmp_path / "none.raw")


@pytest.mark.parametrize("text, message", [
    ("Note: Simulation executed from .control section\n", None),
    ("Error: no such vector\nNote: Simulation executed from .control section\n", ":1: Error"),
    ("ok\nWarning: source stepping failed\n"
     "Note: Simulation executed from .control section\n", ":2: Warning: source stepping failed"),
    ("Using SPARSE 1.3 as Direct Linear Solver\n", "did not finish the control section"),
])
def test_check_log(tmp_path, text, message):
    path = tmp_path / "ngspice.log"
    path.write_text(text)
    if message is None:
        check_log(path)
    else:
        with pytest.raises(TableError, match=re.escape(message)):
            check_log(path)


def test_missing_log(tmp_path):
    with pytest.raises(TableError, match="cannot be read"):
        check_log(tmp_path / "ngspice.log")


# LOOKUP ON THE SMALL TABLE

@pytest.fixture(scope="module")
def small():
    return Tables(SMALL).corner("tt")


def test_small_table_says_it_is_generated(small):
    assert small.meta["generator"] == "hootir tables-pack from tests/cases/tables_small.toml, corner tt"
    assert small.meta["kit"] == "ihp-sg13g2" and small.models == ("sg13_lv_nmos", "sg13_lv_pmos")


def test_grid_point_is_exact(small):
    point = small.point("sg13_lv_nmos", 0.5, 0.6, 0.4, vgs=0.65)
    index = (1, 1, 1, 13)
    assert small.axes["vgs"][13] == pytest.approx(0.65)
    for name in STORED + CAPACITANCES:
        assert point[name] == pytest.approx(small.data["sg13_lv_nmos"][name][index], rel=1e-12)


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
@pytest.mark.parametrize("l_um, vds, vsb, spread", [(0.5, 0.6, 0.4, 1e-6), (0.3, 0.9, 0.2, 0.01)])
def test_index_by_gm_id_and_density(small, model, l_um, vds, vsb, spread):
    # Between grid curves each index keeps its own quantity, and the two paths part by mV
    point = small.point(model, l_um, vds, vsb, gm_id=11.0)
    assert point["gm_id"] == pytest.approx(11.0, rel=1e-9)
    again = small.point(model, l_um, vds, vsb, id_w=point["id_w"])
    assert again["id_w"] == pytest.approx(point["id_w"], rel=1e-9)
    assert again["vgs"] == pytest.approx(point["vgs"], abs=spread)


def test_width_scales_the_point(small):
    single = small.point("sg13_lv_nmos", 0.13, 0.6, 0.0, gm_id=10.0)
    double = small.point("sg13_lv_nmos", 0.13, 0.6, 0.0, gm_id=10.0, w_um=20.0)
    for name in ("id", "gm", "gds", "sid", "sig", "cgg", "cdb"):
        assert double[name] == pytest.approx(2 * single[name], rel=1e-12), name
    assert double["rg"] == pytest.approx(single["rg"] / 2, rel=1e-12)
    for name in ("gm_id", "id_w", "ft", "vgs", "cigid"):
        assert double[name] == pytest.approx(single[name], rel=1e-12), name


@pytest.mark.parametrize("arguments, index, message", [
    (("sg13_lv_nmos", 0.12, 0.6, 0.0), {"vgs": 0.6}, "l_um = 0.12 lies outside"),
    (("sg13_lv_nmos", 0.5001, 0.6, 0.0), {"vgs": 0.6}, "l_um = 0.5001 lies outside"),
    (("sg13_lv_nmos", 0.13, 1.2001, 0.0), {"vgs": 0.6}, "vds = 1.2001 lies outside"),
    (("sg13_lv_nmos", 0.13, 0.6, -0.0001), {"vgs": 0.6}, "vsb = -0.0001 lies outside"),
    (("sg13_lv_nmos", 0.13, 0.6, 0.4001), {"vgs": 0.6}, "vsb = 0.4001 lies outside"),
    (("sg13_lv_nmos", 0.13, 0.6, 0.0), {"vgs": 1.3201}, "vgs = 1.3201 lies outside"),
    (("sg13_lv_nmos", 0.13, 0.6, 0.0), {"vgs": -0.0001}, "vgs = -0.0001 lies outside"),
    (("sg13_lv_nmos", 0.13, 0.6, 0.0), {"gm_id": 40.0}, "gm/ID = 40 lies outside"),
    (("sg13_lv_nmos", 0.13, 0.6, 0.0), {"gm_id": 0.5}, "gm/ID = 0.5 lies outside"),
    (("sg13_lv_nmos", 0.13, 0.6, 0.0), {"id_w": 1.0}, "id_w = 1 A/um lies outside"),
    (("sg13_lv_nmos", 0.13, 0.0, 0.0), {"gm_id": 10.0}, "drain current is not positive"),
    (("sg13_lv_nmos", 0.13, 0.6, 0.0), {}, "give exactly one of"),
    (("sg13_lv_nmos", 0.13, 0.6, 0.0), {"vgs": 0.6, "gm_id": 10.0}, "give exactly one of"),
    (("sg13_lv_nmos", 0.13, 0.6, 0.0), {"vgs": 0.6, "w_um": 0.0}, "w_um must be"),
    (("sg13_hv_nmos", 0.13, 0.6, 0.0), {"vgs": 0.6}, "no model 'sg13_hv_nmos'"),
])
def test_lookup_outside_the_table(small, arguments, index, message):
    with pytest.raises(TableError, match=re.escape(message)):
        small.point(*arguments, **index)


def test_lookup_at_the_edges(small):
    small.point("sg13_lv_nmos", 0.5, 1.2, 0.4, vgs=1.32)
    small.point("sg13_lv_nmos", 0.13, 0.0, 0.0, vgs=0.0)


def test_unknown_corner():
    with pytest.raises(TableError, match=r"no table of corner 'slow_hot' \(present: tt\)"):
        Tables(SMALL).corner("slow_hot")


def test_missing_table_folder(tmp_path):
    with pytest.raises(TableError, match=r"no table of corner 'tt' \(present: none\)"):
        Tables(tmp_path / "none").corner("tt")


def test_missing_table():
    with pytest.raises(TableError, match="no such table"):
        CornerTable(SMALL / "none.npz")


def test_garbled_table(tmp_path):
    path = tmp_path / "tt.npz"
    data = (SMALL / "tt.npz").read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(TableError, match="not a readable table"):
        CornerTable(path)


def small_copy(tmp_path, edit_meta=None, drop=None, edit=None):
    """The small table with its metadata edited, one array dropped or one value of an array
    set, edit being (array, value)."""
    with np.load(SMALL / "tt.npz") as contents:
        data = {name: contents[name] for name in contents.files}
    meta = json.loads(str(data["meta"]))
    if edit_meta:
        meta.update(edit_meta)
    data["meta"] = np.array(json.dumps(meta))
    if drop:
        del data[drop]
    if edit:
        name, value = edit
        data[name] = data[name].copy()
        data[name][1, 1, 1, 13] = value
    path = tmp_path / "tt.npz"
    np.savez(path, **data)
    return path


@pytest.mark.parametrize("edit_meta, drop, message", [
    ({"kit": "nokit"}, None, "kit must be 'ihp-sg13g2', got 'nokit'"),
    ({"format": 0}, None, "table format 0"),
    ({"format": 1}, None, "table format 1, this hootir reads 2"),
    ({"w_um": "10u"}, None, "w_um must be a number greater than 0, got '10u'"),
    (None, "sg13_lv_pmos.cgd", "sg13_lv_pmos.cgd is missing"),
    (None, "axis.vds", "no 'axis.vds'"),
    (None, "sg13_lv_nmos.sig", "sg13_lv_nmos.sig is missing"),
    (None, "sg13_lv_pmos.cigid", "sg13_lv_pmos.cigid is missing"),
])
def test_table_that_is_not_ours(tmp_path, edit_meta, drop, message):
    with pytest.raises(TableError, match=re.escape(message)):
        CornerTable(small_copy(tmp_path, edit_meta, drop))


@pytest.mark.parametrize("edit, message", [
    (("sg13_lv_nmos.cigid", 1.0 + 1e-9), "sg13_lv_nmos cigid lies outside 0 to 1"),
    (("sg13_lv_pmos.cigid", -1e-9), "sg13_lv_pmos cigid lies outside 0 to 1"),
    (("sg13_lv_nmos.sig", -1e-45), "sg13_lv_nmos sig is negative"),
    (("sg13_lv_pmos.sig", np.inf), "sg13_lv_pmos.sig holds values that are not finite"),
])
def test_table_with_garbled_gate_noise(tmp_path, edit, message):
    with pytest.raises(TableError, match=re.escape(message)):
        CornerTable(small_copy(tmp_path, edit=edit))


@pytest.mark.parametrize("edit", [("sg13_lv_nmos.cigid", 1.0), ("sg13_lv_nmos.cigid", 0.0),
                                  ("sg13_lv_nmos.sig", 0.0)])
def test_table_with_gate_noise_at_its_limits(tmp_path, edit):
    table = CornerTable(small_copy(tmp_path, edit=edit))
    name = edit[0].partition(".")[2]
    assert table.point("sg13_lv_nmos", 0.5, 0.6, 0.4, vgs=0.65)[name] == edit[1]


def test_table_of_another_corner(tmp_path):
    small_copy(tmp_path).rename(tmp_path / "fast_cold.npz")
    with pytest.raises(TableError, match="holds corner 'tt', not 'fast_cold'"):
        Tables(tmp_path).corner("fast_cold")


# GREATEST AND LEAST

def synthetic_table(tmp_path, gm, current=None, cgg=None):
    """A one-curve table with the given gm, id and cgg against four Vgs points."""
    vgs = np.array([0.3, 0.4, 0.5, 0.6])
    shape = (1, 1, 1, 4)
    current = np.array([1e-6, 2e-6, 4e-6, 8e-6]) if current is None else np.asarray(current)
    arrays = {name: np.full(shape, 1e-15) for name in STORED + CAPACITANCES}
    arrays["id"] = current.reshape(shape)
    arrays["gm"] = np.asarray(gm, dtype=float).reshape(shape)
    if cgg is not None:
        arrays["cgg"] = np.asarray(cgg, dtype=float).reshape(shape)
    meta = {"format": TABLE_FORMAT, "kit": "ihp-sg13g2", "corner": "tt",
            "models": ["sg13_lv_nmos"], "w_um": 10.0, "ng": 5, "rfmode": 0}
    axes = {"l_um": np.array([0.5]), "vsb": np.array([0.0]), "vds": np.array([0.6]), "vgs": vgs}
    write_table(tmp_path / "tt.npz", meta, axes, {"sg13_lv_nmos": arrays})
    return CornerTable(tmp_path / "tt.npz").curve("sg13_lv_nmos", 0.5, 0.6, 0.0)


@pytest.mark.parametrize("gm, vgs", [
    ([4e-5, 3e-5, 2e-5, 1e-5], 0.3),
    ([1e-5, 2e-5, 3e-5, 4e-5], 0.6),
    ([1e-5, 4e-5, 3e-5, 2e-5], 0.4),
])
def test_peak_ft_picks_the_greatest(tmp_path, gm, vgs):
    peak_vgs, peak_ft = synthetic_table(tmp_path, gm, cgg=[1e-14] * 4).peak_ft()
    assert peak_vgs == pytest.approx(vgs)
    assert peak_ft == pytest.approx(max(gm) / (2 * np.pi * 1e-14))


def test_gm_id_branch_starts_at_the_greatest(tmp_path):
    # gm/ID of 20, 25, 15, 10: the falling branch starts at 25, so 22 is found above 0.4 V
    curve = synthetic_table(tmp_path, [20e-6, 50e-6, 60e-6, 80e-6])
    assert curve.gm_id() == pytest.approx([20, 25, 15, 10])
    assert 0.4 < curve.reading(gm_id=22.0)["vgs"] < 0.5
    with pytest.raises(TableError, match="gm/ID = 25.5 lies outside 10 to 25"):
        curve.reading(gm_id=25.5)


def test_gm_id_branch_in_the_other_order(tmp_path):
    # gm/ID of 25, 20, 15, 10 starts falling at once, so 22 lies in the first step
    curve = synthetic_table(tmp_path, [25e-6, 40e-6, 60e-6, 80e-6])
    assert 0.3 < curve.reading(gm_id=22.0)["vgs"] < 0.4
    assert curve.reading(gm_id=25.0)["vgs"] == pytest.approx(0.3)
    assert curve.reading(gm_id=10.0)["vgs"] == pytest.approx(0.6)


def test_gm_id_branch_ends_where_it_stops_falling(tmp_path):
    # gm/ID of 25, 20, 20, 10 stops falling at 0.4 V, so 15 is past the branch
    curve = synthetic_table(tmp_path, [25e-6, 40e-6, 80e-6, 80e-6])
    assert curve.reading(gm_id=21.0)["vgs"] < 0.4
    with pytest.raises(TableError, match="gm/ID = 15 lies outside 20 to 25"):
        curve.reading(gm_id=15.0)


def test_density_that_does_not_rise(tmp_path):
    curve = synthetic_table(tmp_path, [25e-6, 40e-6, 60e-6, 80e-6],
                            current=[1e-6, 2e-6, 2e-6, 8e-6])
    with pytest.raises(TableError, match="does not rise steadily"):
        curve.reading(id_w=5e-7)


# COMMANDS

def test_pack_command_refuses_a_log_with_errors(tiny, tmp_path):
    sweep, folder = tiny
    log = tmp_path / "ngspice.log"
    log.write_text("Error: no such vector\nNote: Simulation executed from .control section\n")
    out = tmp_path / "tt.npz"
    status = main(["tables-pack", "--sweep", str(folder / "sweep.toml"), "--corner", "tt",
                   "--raw", str(folder / "sweep.raw"), "--log", str(log), "--out", str(out)])
    assert status == 1 and not out.exists()


def test_deck_command_of_nokit_writes_nothing(tmp_path):
    out = tmp_path / "sweep.sp"
    path = sweep_edit(tmp_path, 'kit = "ihp-sg13g2"', 'kit = "nokit"')
    assert main(["tables-deck", "--sweep", str(path), "--corner", "tt", "--out", str(out)]) == 1
    assert not out.exists()


def test_plot_command(tmp_path):
    out = tmp_path / "plots"
    assert main(["plot", "--tables", str(SMALL), "--corners", "tt", "--lengths", "0.13", "0.5",
                 "--out", str(out)]) == 0
    for model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        assert (out / f"{model}.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_command_of_a_missing_corner(tmp_path):
    out = tmp_path / "plots"
    assert main(["plot", "--tables", str(SMALL), "--out", str(out)]) == 1
    assert not out.exists()
