import math

import numpy as np
import pytest

from hootir.sizes import read_sizes

from branch_sim import (CORE, CORNERS, ROOT, SimulationError, inner_extreme, mirror_ratio,
                        read_data, simulate_branch)

IF_A = 0.34e-3
STEP_HZ = 1e5
WINDOW_HZ = (3.5e9, 5e9)

# Series R-L in place of the spiral, a series R, L, C core and a linear mirror of gain 4
SPIRAL = {"r": 1.5, "l": 2e-9}
CORE_BRANCH = {"r": 2.0, "l": 3e-9, "c": 0.3e-12}
SPIRAL_LINES = f"Rs x s {SPIRAL['r']}\nLs s gate {SPIRAL['l']}"
FAKE_CORE = f""".subckt notch_core gate inotch vdd vss
Rc gate a {CORE_BRANCH['r']}
Lc a b {CORE_BRANCH['l']}
Cc b vss {CORE_BRANCH['c']}
Vmirror inotch vss 0
Fmirror vdd vss Vmirror 4
{{extra}}
.ends
"""


def fake_core(folder, extra=""):
    path = folder / "fake_core.spice"
    path.write_text(FAKE_CORE.format(extra=extra))
    return path


def hand_null(window_hz=WINDOW_HZ):
    """Least |Z| of the choke across the series branch on the harness's grid."""
    f = np.linspace(window_hz[0], window_hz[1], round((window_hz[1] - window_hz[0]) / STEP_HZ) + 1)
    w = 2 * math.pi * f
    series = (SPIRAL["r"] + CORE_BRANCH["r"] + 1j * w * (SPIRAL["l"] + CORE_BRANCH["l"])
              + 1 / (1j * w * CORE_BRANCH["c"]))
    choke = 1j * w * 1.0
    z = series * choke / (series + choke)
    k = np.argmin(abs(z))
    return f[k], z[k]


def run_fake(folder, **options):
    options.setdefault("iref_guess_a", IF_A / 2)
    if "core" not in options:
        options["core"] = fake_core(folder)
    return simulate_branch(folder, CORNERS["tt"], IF_A, spiral_line=SPIRAL_LINES, step_hz=STEP_HZ,
                           **options)


# FAKE CORE AGAINST HAND VALUES

@pytest.mark.parametrize("drain", ["vdd", "x"])
def test_fake_core_against_hand_values(tmp_path, drain):
    result = run_fake(tmp_path, drain=drain, window_hz=WINDOW_HZ)
    f_hand, z_hand = hand_null()
    print(drain, result, "hand", f_hand, z_hand)
    assert abs(result["f_null_hz"] - f_hand) <= STEP_HZ
    assert result["z_null"].real == pytest.approx(z_hand.real, abs=0.01)
    assert abs(result["if_a"] / IF_A - 1) < 1e-4
    assert result["iref_a"] == pytest.approx(IF_A / 4, rel=1e-6)


def test_fake_core_with_cn_finds_a_pole_above_the_null(tmp_path):
    result = run_fake(tmp_path, with_cn=True, window_hz=(3.5e9, 7e9))
    print(result)
    assert 3.5e9 < result["f_null_hz"] < result["f_pole_hz"] < 7e9
    assert abs(result["z_pole"]) > abs(result["z_null"])


# LIMITS AND FAULTS

@pytest.mark.parametrize("window_hz", [(4.2e9, 5e9), (3.5e9, 4.0e9)])
def test_null_at_a_window_end_raises(tmp_path, window_hz):
    with pytest.raises(SimulationError, match="least"):
        run_fake(tmp_path, window_hz=window_hz)


@pytest.mark.parametrize("values, kind, index", [
    ([3.0, 1.0, 2.0], "least", 1), ([2.0, 1.0, 3.0], "least", 1),
    ([1.0, 3.0, 2.0], "greatest", 1), ([2.0, 3.0, 1.0], "greatest", 1),
    ([1.0, 2.0, 3.0], "least", None), ([3.0, 2.0, 1.0], "least", None),
    ([3.0, 2.0, 1.0], "greatest", None), ([1.0, 2.0, 3.0], "greatest", None),
])
def test_extreme_must_lie_inside_the_window(values, kind, index):
    if index is None:
        with pytest.raises(SimulationError, match="end of the window"):
            inner_extreme(np.array(values), kind)
    else:
        assert inner_extreme(np.array(values), kind) == index


@pytest.mark.parametrize("text", [
    " 1e9 1.0 2.0\n 1.1e9 1.0 x\n 1.2e9 1.0 2.0\n",
    " 1e9 1.0 2.0\n 1.1e9 1.0\n 1.2e9 1.0 2.0\n",
    " 1e9 1.0 2.0\n 1.1e9 nan 2.0\n 1.2e9 1.0 2.0\n",
    " 1e9 1.0 2.0\n 1.1e9 1.0 2.0\n",
])
def test_garbled_data_file_raises(tmp_path, text):
    path = tmp_path / "branch.dat"
    path.write_text(text)
    with pytest.raises(SimulationError):
        read_data(path, 3)


def test_missing_data_file_raises(tmp_path):
    with pytest.raises(SimulationError, match="no data file"):
        read_data(tmp_path / "branch.dat")


def test_missing_core_raises(tmp_path):
    with pytest.raises(SimulationError, match="no core netlist"):
        run_fake(tmp_path, core=tmp_path / "absent.spice")


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="ngspice is not on the path"):
        run_fake(tmp_path)


def test_ngspice_error_raises(tmp_path):
    with pytest.raises(SimulationError, match="exited with"):
        simulate_branch(tmp_path, CORNERS["tt"], IF_A, core=fake_core(tmp_path),
                        spiral_line="Xbad x gate no_such_cell", iref_guess_a=IF_A / 4)


def test_tail_that_cannot_reach_the_target_raises(tmp_path):
    # A standing drain current of twice the target leaves the loop no reference current that fits
    with pytest.raises(SimulationError, match="not within"):
        run_fake(tmp_path, core=fake_core(tmp_path, f"Ileak vdd vss {2 * IF_A}"))


def test_fake_core_without_mirror_devices_needs_a_guess(tmp_path):
    with pytest.raises(SimulationError, match="iref_guess_a"):
        run_fake(tmp_path, iref_guess_a=None)


@pytest.mark.parametrize("core", [CORE, ROOT / "build" / "extracted" / "notch_core.spice"])
def test_mirror_ratio_of_the_drawn_cell(core):
    sizes = read_sizes(ROOT / "design" / "sizes.toml")
    assert mirror_ratio(core) == pytest.approx(sizes["mr"]["w_um"] / sizes["mt"]["w_um"])


# KIT DEVICES

def test_real_core_at_tt(tmp_path):
    # The layout only adds capacitance, so the schematic's null lies above the drawn one,
    # which the centring puts on the image
    if_a = read_sizes(ROOT / "design" / "sizes.toml")["bias"]["if_ma"] * 1e-3
    result = simulate_branch(tmp_path, CORNERS["tt"], if_a, drain="vdd", window_hz=(3.5e9, 5.5e9))
    print(f"null {result['f_null_hz'] / 1e9:.4f} GHz, z_null {result['z_null']:.4f} ohm, "
          f"If {result['if_a'] * 1e3:.6f} mA, Iref {result['iref_a'] * 1e6:.4f} uA")
    assert 4.25e9 < result["f_null_hz"] < 5.5e9
    assert abs(result["if_a"] / if_a - 1) < 1e-4
