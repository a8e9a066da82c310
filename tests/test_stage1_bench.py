import math
import re

import pytest

import stage1_sim
from branch_sim import CORNERS, ROOT, SimulationError
from nodex_sim import FINGER_UM, run
from hootir import generator, inductor, nodex, notch, spiral_capacitance, stage1
from hootir.sizes import read_first_cut
from hootir.tables import Tables

BENCH = ROOT / "xschem" / "tb_stage1.sch"
DESIGN = ROOT / "design" / "irlna.toml"
LIMITS = ROOT / "signoff" / "irlna.limits.toml"
BUILT = ROOT / "build" / "tables"
SOLVES = ROOT / "models" / "spiral_capacitance.toml"
TOOL_LIMIT = 5e-3  # relative, Lc and Cc of the bench against the tool
HAND_LIMIT = 1e-6  # relative, a fake cell against hand values

# A series R, L and C from rfin to vss, a shunt R to node X and Ld1 as a plain resistor
FAKE_INPUT = {"r": 30.0, "l": 2e-9, "c": 1e-12, "feedback": 100.0, "ld1": 10.0, "dc": 1000.0}
# R2 in series from rfin, G1 shunt behind it, and a noiseless transconductance to node X
FAKE_NOISE = {"r2": 20.0, "g1": 2e-3, "gm": 0.05, "ld1": 7.0}
ADMITTANCES = [complex(g, b) / 50 for g, b in stage1.NOISE_ADMITTANCES]
FAKE_SPIRAL = """.subckt fake_spiral la lb sub
R1 la lb {r}
.ends
"""
# A known network in place of the bench's cells: Ra, La and Rb from rfin to node X and
# ground, and drain currents that follow the gate bias by an exponential and a square law
KNOWN = {"ra": 20.0, "la": 1e-9, "rb": 200.0, "temp_c": 27.0}
FIGURES = ("s11_db", "zin_re_ohm", "zin_im_ohm", "nf_db", "id1_ma", "id2_ma")


# BENCH TEXT

def bench_text():
    assert BENCH.is_file(), f"no testbench {BENCH}"
    return BENCH.read_text()


def only(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    assert len(found) == 1, f"the testbench holds {len(found)} {what}, not one"
    return found[0]


def bench_number(pattern, text, what):
    word = only(pattern, text, what)
    assert stage1_sim.NUMBER.fullmatch(word), f"{what} of the testbench is garbled: {word!r}"
    return float(word)


def bench_parameter(name):
    return bench_number(rf"^\.param\b.*\s{name}=(\S+)", bench_text(), f".param {name}")


def instance(name):
    """The attributes of one instance of the testbench, by its name."""
    pattern = rf"^C \{{[^}}]*\}} [-\d. ]+ \{{(name={name}\b(?:[^}}\\]|\\.)*)\}}"
    block = only(pattern, bench_text(), f"instances {name}")
    return dict(re.findall(r'(\w+)=("(?:[^"\\]|\\.)*"|\S+)', block))


@pytest.fixture(scope="module")
def design():
    return nodex.read_design(DESIGN)


@pytest.fixture(scope="module")
def chain():
    assert (BUILT / "tt.npz").exists(), f"{BUILT} has no tables: run make tables first"
    corners = notch.read_corners(LIMITS)
    tt = next(corner for corner in corners if corner.name == "tt")
    solves = spiral_capacitance.load(SOLVES)
    sized = stage1.Sizer(stage1.read_inputs(DESIGN, LIMITS), Tables(BUILT).corner("tt"), tt, solves,
                         generator.Resistors()).size()
    return nodex.Chain(Tables(BUILT), nodex.read_design(DESIGN), read_first_cut(DESIGN), corners,
                       solves, lambda corner: 1.0, sized.sizes)


# BENCH AGAINST THE DESIGN FILE AND THE TOOL

def test_drain_current_targets_follow_the_design_file(design):
    text = bench_text()
    for target, section in (("id1_target", "stage1"), ("id2_target", "stage2")):
        value = bench_number(rf"^let {target} = (\S+)$", text, target)
        assert value == pytest.approx(design[section]["id_ma"] * 1e-3, rel=1e-12), target


def test_interstage_parts_are_the_tools(chain, design):
    cin2 = chain.cin2(CORNERS["tt"])
    cc = design["stage2"]["cc_ratio"] * cin2
    lc = 1 / ((2 * math.pi * nodex.F_WANTED_HZ) ** 2 * cin2 * cc / (cin2 + cc))
    bench = {name: bench_parameter(name) for name in ("cc", "lc")}
    print(f"tool: Cin2 {cin2 * 1e15:.2f} fF, Cc {cc * 1e12:.4f} pF, Lc {lc * 1e9:.4f} nH; "
          f"bench: Cc {bench['cc'] * 1e12:.4f} pF, Lc {bench['lc'] * 1e9:.4f} nH")
    assert bench["cc"] == pytest.approx(cc, rel=TOOL_LIMIT)
    assert bench["lc"] == pytest.approx(lc, rel=TOOL_LIMIT)


def test_loss_of_lc_follows_q_and_the_drift_of_topmetal2(design):
    assert bench_parameter("qc") == design["spirals"]["q"]
    only(r"^\.param rc=2\*3\.141592653589793\*5\.25e9\*lc/qc$", bench_text(), "definitions of rc")
    assert nodex.F_WANTED_HZ == 5.25e9
    value = instance("Rc")["value"].strip('"').split()
    assert value[0] == r"\{rc\}" and len(value) == 2 and value[1].startswith("tc1=")
    assert float(value[1].removeprefix("tc1=")) == pytest.approx(inductor.TOPMETAL2_TC1, rel=1e-12)


def test_stage2_devices_follow_the_design_file(design):
    two = design["stage2"]
    assert instance("Rb2")["value"] in (f"{two['r_bias_ohm']:g}", f"{two['r_bias_ohm'] / 1e3:g}k")
    for name, prefix in (("M2", "m2"), ("M3", "m3")):
        device = instance(name)
        assert device["model"] == "sg13_lv_nmos"
        assert device["w"] == f"{two[f'{prefix}_w_um']:g}u", name
        assert device["l"] == f"{two[f'{prefix}_l_um']:g}u", name
        assert int(device["ng"]) == round(two[f"{prefix}_w_um"] / FINGER_UM), name


def test_bench_states_the_nominal_setting():
    only(r"^T \{nset = 4, the nominal setting\}", bench_text(), "statements of nset")


# PARSING

@pytest.mark.parametrize("line, value", [("id_a = 2.000123e-03", 2.000123e-3),
                                         ("id_a = -1.5", -1.5), ("id_a = 3", 3.0),
                                         ("id_a = .5e+2", 50.0)])
def test_printed_values_are_read(line, value):
    assert stage1_sim.read_printed(f"noise\n{line}\nend\n", ["id_a"]) == {"id_a": value}


@pytest.mark.parametrize("line", ["id_a = nan", "id_a = inf", "id_a = 1.2.3", "id_a = 1e",
                                  "id_a = ", "id_a = 1.0e+00,2.0e+00", "id_a = 2mA",
                                  "id_a = 1e999"])
def test_a_garbled_value_fails(line):
    with pytest.raises(SimulationError, match="garbled|finite"):
        stage1_sim.read_printed(f"{line}\n", ["id_a"])


@pytest.mark.parametrize("output", ["", "id_b = 1.0\n", "op4.id_a = 1.0\n", "id_a 1.0\n",
                                    "  id_a = 1.0\n"])
def test_a_missing_value_fails(output):
    with pytest.raises(SimulationError, match="printed no id_a"):
        stage1_sim.read_printed(output, ["id_a"])


def test_a_value_printed_twice_fails():
    with pytest.raises(SimulationError, match="2 times"):
        stage1_sim.read_printed("id_a = 1.0\nid_a = 1.1\n", ["id_a"])


@pytest.mark.parametrize("lines, message", [
    (["XLg blocked g1 vss inductor2"], "0 XLd1 lines"),
    (["XLd1 x vdd vss inductor2", "XLd1 x vdd vss inductor2"], "2 XLd1 lines"),
    (["XLd1 vdd x vss inductor2"], "does not run from x to vdd")])
def test_ld1_must_be_found_once_from_x_to_vdd(lines, message):
    netlist = "\n".join([".subckt stage1 rfin vb1 x vdd vss", *lines, ".ends"])
    with pytest.raises(SimulationError, match=message):
        stage1_sim.without_load(netlist)


def test_ld1_alone_is_left_out():
    netlist = (".subckt stage1 rfin vb1 x vdd vss\nXLd1 x vdd vss inductor2\nXLd10 x a vss b\n"
               ".ends\n")
    assert stage1_sim.without_load(netlist) == (".subckt stage1 rfin vb1 x vdd vss\n"
                                                "XLd10 x a vss b\n.ends\n")


@pytest.mark.parametrize("y", [complex(0, 0.02), complex(-0.02, 0), complex(math.nan, 0),
                               complex(0.02, math.inf)])
def test_a_source_without_a_positive_conductance_fails(y):
    with pytest.raises(SimulationError, match="Gs > 0"):
        stage1_sim.source_lines(y, 5.25e9)


def test_source_susceptance_is_an_ideal_c_or_l():
    w = 2 * math.pi * 5.25e9
    capacitive = stage1_sim.source_lines(complex(0.02, 0.01), 5.25e9)
    inductive = stage1_sim.source_lines(complex(0.02, -0.01), 5.25e9)
    assert capacitive[:2] == ["Isource 0 rfin dc 0 ac 1", "Rsource rfin 0 50 noisy=0"]
    assert float(capacitive[2].split()[3]) == pytest.approx(0.01 / w, rel=1e-11)
    assert float(inductive[2].split()[3]) == pytest.approx(1 / (0.01 * w), rel=1e-11)
    assert len(stage1_sim.source_lines(complex(0.02, 0), 5.25e9)) == 2


# FAULTS OF A RUN

def fake_cell(folder, body, before=""):
    path = folder / "fake_stage1.spice"
    path.write_text(f"{before}.subckt stage1 rfin vb1 x vdd vss\n{body}\n.ends\n")
    return path


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(SimulationError, match="no stage1 netlist"):
        stage1_sim.input_impedance(tmp_path, CORNERS["tt"], 0.6, [5.25e9],
                                   netlist=tmp_path / "absent.spice")


def test_a_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt stage2 rfin vb1 x vdd vss\nR1 rfin vss 50\n.ends\n")
    with pytest.raises(SimulationError, match="no .subckt stage1"):
        stage1_sim.input_impedance(tmp_path / "run", CORNERS["tt"], 0.6, [5.25e9], netlist=path)


def test_a_failed_run_fails(tmp_path):
    netlist = fake_cell(tmp_path, "XM1 x rfin vss vss no_such_model w=1u l=1u")
    with pytest.raises(SimulationError, match="ngspice"):
        stage1_sim.input_impedance(tmp_path / "run", CORNERS["tt"], 0.6, [5.25e9], netlist=netlist)


# FAKE CELLS AGAINST HAND VALUES

def input_cell(folder):
    p = FAKE_INPUT
    return fake_cell(folder, "\n".join([
        f"Rin rfin a {p['r']}", f"Lin a b {p['l']}", f"Cin b vss {p['c']}",
        f"Rfeedback rfin x {p['feedback']}", "XLd1 x vdd vss fake_spiral",
        f"Rdc vdd vss {p['dc']}"]), FAKE_SPIRAL.format(r=p["ld1"]))


def hand_input(f_hz, load_ohm=None):
    p = FAKE_INPUT
    w = 2 * math.pi * f_hz
    series = p["r"] + 1j * w * p["l"] + 1 / (1j * w * p["c"])
    behind = 0.0 if load_ohm is None else p["ld1"] * load_ohm / (p["ld1"] + load_ohm)
    shunt = p["feedback"] + behind
    return series * shunt / (series + shunt)


@pytest.mark.parametrize("load_ohm", [None, 40.0])
def test_input_impedance_of_a_fake_cell(tmp_path, load_ohm):
    frequencies = [4.25e9, 5.25e9]
    load = None if load_ohm is None else f"Rload x 0 {load_ohm}"
    found = stage1_sim.input_impedance(tmp_path, CORNERS["tt"], 0.6, frequencies, load=load,
                                       netlist=input_cell(tmp_path))
    for f, z in zip(frequencies, found["z_ohm"]):
        assert z == pytest.approx(hand_input(f, load_ohm), rel=HAND_LIMIT)
    # A load to ground draws its own DC through Ld1 and the cell's vdd pin
    vdd = CORNERS["tt"].vdd
    load_a = 0.0 if load_ohm is None else vdd / (FAKE_INPUT["ld1"] + load_ohm)
    assert found["id_a"] == pytest.approx(vdd / FAKE_INPUT["dc"] + load_a, rel=HAND_LIMIT)


def noise_cell(folder):
    p = FAKE_NOISE
    return fake_cell(folder, "\n".join([
        f"R2 rfin n1 {p['r2']}", f"R1 n1 vss {1 / p['g1']}", f"Gm x vss n1 vss {p['gm']}",
        "XLd1 x vdd vss fake_spiral"]), FAKE_SPIRAL.format(r=p["ld1"]))


def hand_factor(y_source_s, temp_c):
    """F of R2 in series and G1 in shunt at temp_c, from a source at 290 K."""
    p = FAKE_NOISE
    z_source = 1 / y_source_s
    ratio = (temp_c + 273.15) / stage1_sim.SOURCE_K
    return 1 + ratio * (p["r2"] + p["g1"] * abs(z_source + p["r2"]) ** 2) / (
        y_source_s.real * abs(z_source) ** 2)



@pytest.mark.parametrize("corner_name", ["tt", "slow_hot"])
def test_noise_factors_of_a_fake_cell(tmp_path, corner_name):
    corner = CORNERS[corner_name]
    samples = stage1_sim.noise_factors(tmp_path, corner, 0.6, ADMITTANCES,
                                       netlist=noise_cell(tmp_path))
    for y, factor in samples:
        hand = hand_factor(y, corner.temp)
        print(f"Ys {y * 1e3:.3f} mS: F {factor:.6f} in ngspice, {hand:.6f} by hand")
        assert factor == pytest.approx(hand, rel=HAND_LIMIT)


def test_noise_parameters_of_a_fake_cell(tmp_path):
    corner = CORNERS["tt"]
    found = stage1_sim.noise_parameters(tmp_path, corner, 0.6, ADMITTANCES,
                                        netlist=noise_cell(tmp_path))
    hand = stage1.fit_noise_parameters([(y, hand_factor(y, corner.temp)) for y in ADMITTANCES])
    print(f"ngspice {found}, hand {hand}")
    assert found.nf_min_db == pytest.approx(hand.nf_min_db, abs=1e-5)
    assert found.rn_ohm == pytest.approx(hand.rn_ohm, rel=1e-5)
    assert found.y_opt_s == pytest.approx(hand.y_opt_s, rel=1e-5)
    assert hand.rn_ohm == pytest.approx(FAKE_NOISE["r2"] * (corner.temp + 273.15) / 290
                                        * (1 + FAKE_NOISE["g1"] * FAKE_NOISE["r2"]), rel=1e-6)


# CONTROL BLOCK ON A KNOWN NETWORK

def control_script():
    """The .control block of the testbench, as xschem writes it."""
    found = re.findall(r"^(\.control\n.*?\n\.endc)$", bench_text(), re.M | re.S)
    assert len(found) == 1, f"the testbench holds {len(found)} control blocks, not one"
    return found[0]


def known_bench(folder, id1_ceiling_a=1.0):
    """The control block on the known network; id1_ceiling_a caps the current of M1."""
    k = KNOWN
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "known.sp"
    deck.write_text("\n".join([
        "stage1 bench on a known network", f".temp {k['temp_c']:g}",
        "Vdd vdd 0 1.2", "Vsense1 vdd vdd_stage1 0", "Vsense2 vdd d3 0",
        "Vb1 vb1 0 0.55", "Vb2 vb2 0 0.55",
        "Vport emf 0 dc 0 ac 1", "Rport emf rfin 50 noisy=0",
        f"La rfin a {k['la']}", f"Ra a x {k['ra']}", f"Rb x 0 {k['rb']}",
        f"B1 vdd_stage1 0 i = min(2e-3 * exp((v(vb1) - 0.62) / 0.045), {id1_ceiling_a})",
        "B2 d3 0 i = 3e-3 * ((v(vb2) - 0.3) / 0.28) ^ 2",
        control_script(), ".end", ""]))
    return run(deck)


def hand_known(design):
    k = KNOWN
    w = 2 * math.pi * 5.25e9
    zin = k["ra"] + 1j * w * k["la"] + k["rb"]
    ratio = (k["temp_c"] + 273.15) / 290
    factor = 1 + ratio * (k["ra"] + abs(50 + k["ra"] + 1j * w * k["la"]) ** 2 / k["rb"]) / 50
    return {"s11_db": 20 * math.log10(abs((zin - 50) / (zin + 50))), "zin_re_ohm": zin.real,
            "zin_im_ohm": zin.imag, "nf_db": 10 * math.log10(factor),
            "id1_ma": design["stage1"]["id_ma"], "id2_ma": design["stage2"]["id_ma"]}


def test_figures_of_the_control_block_against_hand_values(tmp_path, design):
    output = known_bench(tmp_path)
    found = stage1_sim.read_printed(output, FIGURES)
    hand = hand_known(design)
    print(f"bench {found}\nhand {hand}")
    for name in ("s11_db", "nf_db"):
        assert found[name] == pytest.approx(hand[name], abs=1e-4), name
    for name in ("zin_re_ohm", "zin_im_ohm"):
        assert found[name] == pytest.approx(hand[name], rel=1e-5), name
    for name in ("id1_ma", "id2_ma"):
        assert found[name] == pytest.approx(hand[name], rel=1e-3), name


def test_drain_current_out_of_reach_prints_no_figure(tmp_path, design):
    output = known_bench(tmp_path, id1_ceiling_a=design["stage1"]["id_ma"] * 0.5e-3)
    assert "stage1: the drain currents of M1 and M2 are not within 0.1 %" in output
    for name in FIGURES:
        assert not re.search(rf"^{name} = ", output, re.M), name
