import pytest

import nodex_sim
import stage1_sim
from branch_sim import ROOT, printed
from hootir import bias_search, spiral_capacitance, stage1
from hootir.nodex import Case, impedance, stage1_elements, stage1_parts
from hootir.sizes import read_sizes
from hootir.tables import Tables, load_toml

BUILT = ROOT / "build" / "tables"
F_WANTED_HZ = 5.25e9

# LIMITS
Z_LIMIT = 0.02  # of the source resistance, on the real and on the imaginary part
CURRENT_LIMIT = 0.01  # relative, the drain current that ngspice finds at the tool's gate voltage
NF_MIN_LIMIT_DB = 0.2
RN_LIMIT = 0.10
Y_OPT_LIMIT = 0.10  # of the magnitude of Yopt, on the real and on the imaginary part
LEAST_LIMIT = 0.05  # relative, the least real part over 0.5 to 15 GHz
LEAST_FREQUENCY_LIMIT = 0.05  # relative, where it lies
SWEEP_DECADE_POINTS = 2000


@pytest.fixture(scope="module")
def search():
    assert (BUILT / "tt.npz").exists(), f"{BUILT} has no tables: run make tables first"
    assert stage1_sim.STAGE1.exists(), f"no {stage1_sim.STAGE1}: run make schematics first"
    solves = spiral_capacitance.load(ROOT / "models" / "spiral_capacitance.toml")
    found, _ = bias_search.build(ROOT / "design" / "irlna.toml", Tables(BUILT),
                                 ROOT / "signoff" / "irlna.limits.toml", solves)
    return found


@pytest.fixture(scope="module")
def tt(search):
    return search.tt


def _held_elements(chain, corner):
    """Stage 1 with node X held at AC ground through a noiseless 1 ohm, as the decks hold it."""
    q = chain.design["spirals"]["q"]
    parts = stage1_parts(chain.stage1, corner,
                         lambda entry: chain.stage_spiral(entry, q, corner.temp))
    parts.pop("ld1")
    r_bias = chain.design["stage1"]["r_bias_ohm"] * chain.resistor_ratio(corner)
    return stage1_elements(parts, chain.stages(corner), r_bias) + stage1.sense("x")


def _gate_voltage(chain, corner):
    """vb1 that gives the tool's drain current in the decks. The spiral model carries its
    loss as a DC resistance too, so the drain current drops across Ls, and the gate sits that
    much above the tool's Vgs."""
    q = chain.design["spirals"]["q"]
    ls = chain.stage_spiral(chain.stage1["ls"], q, corner.temp)
    return chain.stages(corner)["m1"]["vgs"] + chain.stage1["bias"]["id_ma"] * 1e-3 * ls.r_ohm


def test_the_schematic_is_the_tools_stage(search):
    text = stage1_sim.STAGE1.read_text()
    m1 = search.chain.stage1["m1"]
    assert f"w={m1['w_um']:g}u" in text
    assert f"ng={m1['ng']}" in text


def test_r14_input_impedance_against_ac(search, tt, tmp_path):
    chain = search.chain
    predicted = complex(impedance(_held_elements(chain, tt), [F_WANTED_HZ], "in")[0])
    found = stage1_sim.input_impedance(tmp_path, tt, _gate_voltage(chain, tt), [F_WANTED_HZ])
    measured = found["z_ohm"][0]
    print(f"Zin at tt: tool {predicted:.3f} ohm, ngspice {measured:.3f} ohm, "
          f"drain current {found['id_a'] * 1e3:.4f} mA")
    source = chain.design["stage1"]["source_ohm"]
    assert found["id_a"] == pytest.approx(chain.stage1["bias"]["id_ma"] * 1e-3, rel=CURRENT_LIMIT)
    assert abs(predicted.real - measured.real) <= Z_LIMIT * source
    assert abs(predicted.imag - measured.imag) <= Z_LIMIT * source


def test_noise_parameters_against_a_fit_of_noise(search, tt, tmp_path):
    chain = search.chain
    predicted = stage1.stage_noise_parameters(chain, tt)
    source = chain.design["stage1"]["source_ohm"]
    admittances = [complex(g, b) / source for g, b in stage1.NOISE_ADMITTANCES]
    measured = stage1_sim.noise_parameters(tmp_path, tt, _gate_voltage(chain, tt), admittances)
    print(f"tool NFmin {predicted.nf_min_db:.3f} dB, Rn {predicted.rn_ohm:.3f} ohm, "
          f"Yopt {predicted.y_opt_s * 1e3:.4f} mS")
    print(f"ngspice NFmin {measured.nf_min_db:.3f} dB, Rn {measured.rn_ohm:.3f} ohm, "
          f"Yopt {measured.y_opt_s * 1e3:.4f} mS")
    assert abs(predicted.nf_min_db - measured.nf_min_db) <= NF_MIN_LIMIT_DB
    assert predicted.rn_ohm == pytest.approx(measured.rn_ohm, rel=RN_LIMIT)
    scale = abs(measured.y_opt_s)
    assert abs(predicted.y_opt_s.real - measured.y_opt_s.real) <= Y_OPT_LIMIT * scale
    assert abs(predicted.y_opt_s.imag - measured.y_opt_s.imag) <= Y_OPT_LIMIT * scale



def test_least_input_resistance_against_an_ac_sweep(search, tt, tmp_path):
    # The chain with the drawn notch as its schematic holds it, at the maximum setting
    chain = search.chain.with_sizes(read_sizes(ROOT / "design" / "sizes.toml"))
    _, levers, _ = bias_search.read_choice(ROOT / "design" / "notch_bias.toml", search.laws)
    record = load_toml(ROOT / "design" / "centring.toml", AssertionError)
    nominal = stage1.recorded_currents(record, chain.corners)["tt"]
    branch = stage1.drawn_branch(chain.sizes, levers)
    case = Case(chain.design["spirals"]["q"])
    maximum = search.maximum(nominal)
    predicted = stage1.least_real(
        lambda f: stage1.input_impedance(chain, branch, tt, maximum, case, f).real)

    elements = [element for element in chain.elements(branch, tt, maximum, case)
                if element[1] != "rs"]
    control = [f"ac dec {SWEEP_DECADE_POINTS} {stage1.SWEEP_HZ[0]:.6g} {stage1.SWEEP_HZ[1]:.6g}",
               "let zin_re = real(v(in))",
               "meas ac least_ohm min zin_re",
               "meas ac least_hz min_at zin_re",
               "print least_ohm", "print least_hz"]
    tmp_path.mkdir(exist_ok=True)
    deck = nodex_sim.write_deck(tmp_path, "least input resistance", elements, tt, control,
                                extra=["Iin 0 in dc 0 ac 1"])
    stdout = nodex_sim.run(deck)
    least_ohm, least_hz = printed(stdout, "least_ohm"), printed(stdout, "least_hz")
    print(f"least Re(Zin) at tt: tool {predicted.value:.3f} ohm at "
          f"{predicted.f_hz / 1e9:.4f} GHz, ngspice {least_ohm:.3f} ohm at "
          f"{least_hz / 1e9:.4f} GHz")
    assert least_ohm == pytest.approx(predicted.value, rel=LEAST_LIMIT)
    assert least_hz == pytest.approx(predicted.f_hz, rel=LEAST_FREQUENCY_LIMIT)
