import dataclasses
import math

import numpy as np
import pytest

import nodex_sim
from branch_sim import ROOT, SimulationError, printed
from hootir import generator, nodex, notch, spiral_capacitance, stage1
from hootir.sizes import read_first_cut
from hootir.tables import Tables

BUILT = ROOT / "build" / "tables"
F_WANTED_HZ = 5.25e9

# ONSET AT FAST_COLD
ONSET_Q = 14.0
IREF_SPAN_A = (0.21e-3, 0.29e-3)  # If of about 0.9 to 1.25 mA through the mirror
BISECTION_STEPS = 8
IF_OSC_LIMIT = 0.10  # relative
RING_LIMIT = 0.02  # relative

# COST OF RCN AT TT
COST_Q = 10.0
COST_IF_A = 0.4e-3
R_CN_OHM = 15.0
COST_LIMIT_DB = 0.3
GAIN_LIMIT_DB = 1.0


@pytest.fixture(scope="module")
def corners():
    return {corner.name: corner
            for corner in notch.read_corners(ROOT / "signoff" / "irlna.limits.toml")}


@pytest.fixture(scope="module")
def chain(corners):
    assert (BUILT / "tt.npz").exists(), f"{BUILT} has no tables: run make tables first"
    # The branch whose figures these checks have held since the search was built
    sizes = read_first_cut(ROOT / "design" / "irlna.toml")
    design = ROOT / "design" / "irlna.toml"
    solves = spiral_capacitance.load(ROOT / "models" / "spiral_capacitance.toml")
    sized = stage1.Sizer(stage1.read_inputs(design, ROOT / "signoff" / "irlna.limits.toml"),
                         Tables(BUILT).corner("tt"), corners["tt"], solves,
                         generator.Resistors()).size()
    return nodex.Chain(Tables(BUILT), nodex.read_design(design), sizes, list(corners.values()),
                       solves, lambda corner: 1.0, sized.sizes)


@pytest.fixture(scope="module")
def branch(chain):
    lf = {key: chain.sizes["lf"][key] for key in ("w_um", "s_um", "d_um", "turns")}
    return nodex.Branch(lf=lf, mn_w_um=chain.sizes["mn"]["w_um"], cf_units=4, cn_side_um=35.2)


def small_chain(model="sg13_lv_nmos"):
    """Enough of a chain to hold every kind of element."""
    def point(vgs, vsb=0.0):
        return {"vgs": vgs, "vsb": vsb, "vds": 0.6, "id": 1e-3}

    def size(w_um):
        return {"model": model, "w_um": w_um, "l_um": 0.13}

    return [("r", "rs", ("in", "gnd"), (50.0,)),
            ("c", "cblock", ("in", "g1"), (1e-12,)),
            ("r", "rb1", ("g1", "vb1"), (5000.0,)),
            ("mos", "m1", ("x", "g1", "gnd", "gnd"), (point(0.55), size(20.0))),
            ("l", "ld1", ("x", "vdd"), (2e-9, 3.0)),
            ("mos", "m2", ("vdd", "vb2", "src", "gnd"), (point(0.5, 0.1), size(10.0))),
            ("mos", "mt", ("src", "mirror", "gnd", "gnd"), (point(0.5), size(4.0))),
            ("mos", "mr", ("mirror", "mirror", "gnd", "gnd"), (point(0.5), size(2.0))),
            ("iref", "iref", ("vdd", "mirror"), (50e-6,))]


# DECK

def test_deck_holds_every_element_as_listed(corners):
    lines = nodex_sim.netlist(small_chain(), corners["tt"])
    print("\n".join(lines))
    assert "Vvdd vdd 0 1.2" in lines
    assert "Vvb1 vb1 0 0.55" in lines
    assert "Vvb2 vb2 0 0.6" in lines  # the gate of m2 sits at vgs + vsb above ground
    assert "Rrs in 0 50" in lines
    assert "Ccblock in g1 1e-12" in lines
    assert "Lld1 x ld1_loss 2e-09" in lines
    assert "Rld1_loss ld1_loss vdd 3" in lines
    assert "Vd_m1 x m1_d 0" in lines
    assert "Xm1 m1_d g1 0 0 sg13_lv_nmos w=20u l=0.13u ng=10" in lines
    assert "Xmr mr_d mirror 0 0 sg13_lv_nmos w=2u l=0.13u ng=1" in lines
    assert "Iiref vdd mirror dc 5.000000000e-05" in lines


def test_driven_deck_returns_rs_to_the_emf(corners):
    lines = nodex_sim.netlist(small_chain(), corners["tt"], drive=True)
    assert "Vemf emf 0 dc 0 ac 1" in lines
    assert "Rrs in emf 50" in lines


def test_width_of_a_part_finger_raises(corners):
    elements = small_chain()
    kind, name, nodes, (point, size) = elements[3]
    elements[3] = (kind, name, nodes, (point, {**size, "w_um": 21.0}))
    with pytest.raises(SimulationError, match="fingers"):
        nodex_sim.netlist(elements, corners["tt"])


# RING FIT

def known_ring(growth_per_s, other_growth_per_s):
    """A ring of 4.66 GHz over a drifting level, with a second mode of 5.26 GHz."""
    t = np.unique(np.concatenate([np.linspace(0, 60e-9, 15001), np.arange(1e-9, 60e-9, 7.3e-12)]))
    v = (1e-9 * np.exp(growth_per_s * t) * np.cos(2 * math.pi * 4.66e9 * t + 0.3)
         + 3e-9 * np.exp(other_growth_per_s * t) * np.cos(2 * math.pi * 5.26e9 * t)
         + 2e-9 * np.exp(-t / 48e-9))
    return (nodex_sim.window(t, v, nodex_sim.EARLY_WINDOW_S),
            nodex_sim.window(t, v, nodex_sim.LATE_WINDOW_S))


@pytest.mark.parametrize("growth_per_s, other_growth_per_s",
                         [(-6e7, -1.5e9), (2e6, -1.8e8), (-2e6, -1.8e8), (1.5e8, -1.2e8)])
def test_ring_fit_finds_a_known_ring(growth_per_s, other_growth_per_s):
    early, late = known_ring(growth_per_s, other_growth_per_s)
    found_hz = nodex_sim.ring_frequency(*late)
    assert found_hz == pytest.approx(4.66e9, rel=2e-3)
    assert nodex_sim.ring_growth(early, late, found_hz) == pytest.approx(growth_per_s, abs=1e6)


def test_ring_under_a_strong_second_mode_raises():
    early, late = known_ring(-6e7, -1.2e8)
    with pytest.raises(SimulationError, match="no clean ring"):
        nodex_sim.ring_growth(early, late, nodex_sim.ring_frequency(*late))


def test_trace_without_a_ring_raises():
    t = np.arange(0, 60e-9, 4e-12)
    v = 1e-9 * np.sin(2 * math.pi * 1e8 * t) ** 2 + 1e-12 * np.cos(2 * math.pi * 4.66e9 * t)
    with pytest.raises(SimulationError, match="no clean ring"):
        nodex_sim.ring_amplitude(t, v, 4.66e9, 0.0)


def test_garbled_trace_raises(tmp_path):
    path = tmp_path / nodex_sim.DATA_FILE
    path.write_text("0 1e-9\n4e-12 nan\n8e-12 2e-9\n")
    with pytest.raises(SimulationError, match="line 2 is garbled"):
        nodex_sim.read_trace(path)
    with pytest.raises(SimulationError, match="no data file"):
        nodex_sim.read_trace(tmp_path / "missing.dat")


# FAULTS OF A RUN

def test_failed_run_raises(tmp_path, corners):
    elements = small_chain("no_such_model")
    deck = nodex_sim.write_deck(tmp_path, "unknown model", elements, corners["tt"],
                                ["op", *nodex_sim.operating_point_lines(elements)])
    with pytest.raises(SimulationError, match="ngspice"):
        nodex_sim.run(deck)


def test_missing_measurement_raises(tmp_path, corners):
    elements = small_chain()
    deck = nodex_sim.write_deck(tmp_path, "no prints", elements, corners["tt"],
                                ["op", "let id_m1 = i(Vd_m1)", "print id_m1"])
    stdout = nodex_sim.run(deck)
    assert printed(stdout, "id_m1") > 0
    with pytest.raises(SimulationError, match="printed no id_m2"):
        nodex_sim.drain_currents(stdout, elements)


def test_missing_deck_raises(tmp_path):
    with pytest.raises(SimulationError, match="no deck"):
        nodex_sim.run(tmp_path / "nodex.sp")


def test_span_without_the_onset_raises(tmp_path, chain, branch, corners):
    corner = corners["fast_cold"]
    elements = chain.elements(branch, corner, 0.8e-3, nodex.Case(ONSET_Q))
    with pytest.raises(SimulationError, match="does not bracket"):
        nodex_sim.oscillation_onset(tmp_path, elements, corner, (0.21e-3, 0.22e-3), 0)


# TOOL AGAINST NGSPICE

def test_if_osc_against_a_kicked_transient(tmp_path, chain, branch, corners):
    corner, case = corners["fast_cold"], nodex.Case(ONSET_Q)
    if_osc, ring_hz = chain.if_osc(branch, corner, case)
    elements = chain.elements(branch, corner, if_osc, case)
    onset = nodex_sim.oscillation_onset(tmp_path, elements, corner, IREF_SPAN_A, BISECTION_STEPS)
    print(f"tool: If_osc {if_osc * 1e3:.4f} mA, iref "
          f"{chain.points(branch).bias(corner.name, if_osc)['iref_a'] * 1e3:.4f} mA, "
          f"ring {ring_hz / 1e9:.4f} GHz")
    print(f"ngspice: If_osc {onset['if_a'] * 1e3:.4f} mA, iref {onset['iref_a'] * 1e3:.4f} mA, "
          f"ring {onset['ring_hz'] / 1e9:.4f} GHz, growth {onset['growth_per_s']:.3g} /s, "
          f"bracket {onset['low']['growth_per_s']:.3g} to {onset['high']['growth_per_s']:.3g} /s")
    for kind, name, _, values in elements:
        if kind == "mos" and name not in ("mn", "mt", "mr"):
            print(f"{name}: Id {values[0]['id'] * 1e3:.4f} mA in the tables, "
                  f"{onset['currents'][name] * 1e3:.4f} mA in ngspice")

    assert onset["if_a"] == pytest.approx(if_osc, rel=IF_OSC_LIMIT)
    assert onset["ring_hz"] == pytest.approx(ring_hz, rel=RING_LIMIT)


def test_cost_of_r_cn_against_ac(tmp_path, chain, branch, corners):
    corner, case = corners["tt"], nodex.Case(COST_Q)
    gains = {}
    for r_cn_ohm in (0.0, R_CN_OHM):
        trial = dataclasses.replace(branch, r_cn_ohm=r_cn_ohm)
        net = chain.network(trial, corner, COST_IF_A, case)
        tool = complex(chain.gain(net, [F_WANTED_HZ])[0])
        elements = chain.elements(trial, corner, COST_IF_A, case)
        spice = nodex_sim.ac_gain(tmp_path / f"rcn{r_cn_ohm:g}", elements, corner, F_WANTED_HZ,
                                  COST_IF_A)
        assert spice["if_a"] == pytest.approx(COST_IF_A, rel=1e-4)
        gains[r_cn_ohm] = (20 * math.log10(abs(tool)), 20 * math.log10(abs(spice["gain"])))
        print(f"Rcn {r_cn_ohm:g} ohm: gain {gains[r_cn_ohm][0]:.3f} dB in the tool "
              f"({tool:.4g} A/V), {gains[r_cn_ohm][1]:.3f} dB in ngspice "
              f"({spice['gain']:.4g} A/V), iref {spice['iref_a'] * 1e3:.4f} mA")

    cost_tool = gains[R_CN_OHM][0] - gains[0.0][0]
    cost_spice = gains[R_CN_OHM][1] - gains[0.0][1]
    print(f"cost of {R_CN_OHM:g} ohm: {cost_tool:.3f} dB in the tool, "
          f"{cost_spice:.3f} dB in ngspice")
    for tool_db, spice_db in gains.values():
        assert tool_db == pytest.approx(spice_db, abs=GAIN_LIMIT_DB)
    assert cost_spice < 0 and cost_tool < 0
    assert cost_tool == pytest.approx(cost_spice, abs=COST_LIMIT_DB)
