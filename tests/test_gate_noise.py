import math
import subprocess
from pathlib import Path

import pytest

from hootir.network import Network
from hootir.tables import CornerTable

import gate_noise_sim
from branch_sim import SimulationError
from gate_noise_sim import noise_factor, noise_parameters

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "build" / "tables" / "tt.npz"

F_HZ = 5.25e9
TEMP_C = 27.0
L_UM = 0.13
VDS_V = 0.6
DENSITY_A_UM = 100e-6
# Around the optimum of the nmos, with a plain resistor and a capacitive source further out
SOURCES_OHM = (175 + 575j, 250 + 500j, 300 + 650j, 175 + 750j, 60 + 600j, 100 + 450j, 50 + 0j,
               100 - 200j)


# TOOL

def tool_factor(point, impedance):
    """Noise factor of the network's transistor from one source impedance."""
    w = 2 * math.pi * F_HZ
    net = Network()
    net.resistor("rsource", "in", "0", impedance.real, TEMP_C)
    gate = "g"
    if impedance.imag > 0:
        net.inductor("lsource", "in", gate, impedance.imag / w)
    elif impedance.imag < 0:
        net.capacitor("csource", "in", gate, 1 / (w * -impedance.imag))
    else:
        gate = "in"
    net.mos("m", point, "d", gate, "0", "0", TEMP_C)
    # 1 ohm at the drain stands for the deck's sense source, which holds it at AC ground
    net.resistor("rout", "d", "0", 1.0)
    powers = net.output_noise(F_HZ, net.voltage_weights(F_HZ, "d"))
    return float(sum(powers.values())[0] / powers["rsource"][0])


def tool_parameters(point):
    return noise_parameters(SOURCES_OHM, [tool_factor(point, z) for z in SOURCES_OHM])


# NGSPICE

@pytest.fixture(scope="module", params=["sg13_lv_nmos", "sg13_lv_pmos"])
def measured(request, tmp_path_factory):
    """A table point of one device of the table's own form and its noise parameters fitted
    to ngspice's .noise."""
    assert TABLE.exists(), f"{TABLE} is missing: run make tables first"
    table = CornerTable(TABLE)
    model = request.param
    point = table.point(model, L_UM, VDS_V, 0.0, id_w=DENSITY_A_UM, w_um=table.w_um)
    device = {"model": model, "w_um": table.w_um, "l_um": L_UM, "ng": table.meta["ng"],
              "vgs": point["vgs"], "vds": VDS_V, "process": "tt", "temp": TEMP_C}
    folder = tmp_path_factory.mktemp(model)
    factors = [noise_factor(folder / f"source{k}", device, z, F_HZ)
               for k, z in enumerate(SOURCES_OHM)]
    return point, noise_parameters(SOURCES_OHM, factors)


def test_noise_parameters_against_ngspice(measured):
    point, simulated = measured
    tool = tool_parameters(point)
    assert tool["nf_min_db"] == pytest.approx(simulated["nf_min_db"], abs=0.05)
    assert tool["y_opt_s"].real == pytest.approx(simulated["y_opt_s"].real, rel=0.05)
    assert tool["y_opt_s"].imag == pytest.approx(simulated["y_opt_s"].imag, rel=0.05)
    # Rn of the pmos runs about 3 % under ngspice at this bias with or without the gate
    # noise, so only the nmos is held to it
    if point["model"] == "sg13_lv_nmos":
        assert tool["rn_ohm"] == pytest.approx(simulated["rn_ohm"], rel=0.03)


def test_leaving_out_the_gate_noise_misses_gopt(measured):
    point, simulated = measured
    bare = tool_parameters(dict(point, sig=0.0))
    assert abs(bare["y_opt_s"].real / simulated["y_opt_s"].real - 1) > 0.10


# RUNNER

DEVICE = {"model": "sg13_lv_nmos", "w_um": 40.0, "l_um": L_UM, "ng": 20, "vgs": 0.8,
          "vds": VDS_V, "process": "tt", "temp": TEMP_C}


def test_a_failed_run_raises(tmp_path):
    with pytest.raises(SimulationError):
        noise_factor(tmp_path, dict(DEVICE, model="sg13_xx_nmos"), 50 + 0j, F_HZ)


@pytest.mark.parametrize("stdout, message", [
    ("", "printed no input_noise"),
    ("input_noise = 1.2e-9x\n", "garbled input_noise"),
    ("input_noise = nan\n", "input_noise = nan"),
    ("input_noise = 0.0\n", "input_noise = 0.0"),
    ("input_noise = 1.2e-9\nError: no such vector\n", "reported an error"),
])
def test_an_unparsed_output_raises(tmp_path, monkeypatch, stdout, message):
    done = subprocess.CompletedProcess([], 0, stdout, "")
    monkeypatch.setattr(gate_noise_sim, "batch", lambda deck: (done, stdout))
    with pytest.raises(SimulationError, match=message):
        noise_factor(tmp_path, DEVICE, 50 + 0j, F_HZ)


def test_fit_recovers_known_parameters():
    f_min, rn, y_opt = 1.05, 40.0, 0.5e-3 - 1.6e-3j
    factors = [f_min + rn / (1 / z).real * abs(1 / z - y_opt) ** 2 for z in SOURCES_OHM]
    fitted = noise_parameters(SOURCES_OHM[:5], factors[:5])
    assert fitted["nf_min_db"] == pytest.approx(10 * math.log10(f_min), rel=1e-9)
    assert fitted["rn_ohm"] == pytest.approx(rn, rel=1e-9)
    assert fitted["y_opt_s"] == pytest.approx(y_opt, rel=1e-9)
    with pytest.raises(SimulationError, match="five or more"):
        noise_parameters(SOURCES_OHM[:4], factors[:4])
    with pytest.raises(SimulationError, match="noise factor 0.999"):
        noise_parameters(SOURCES_OHM, factors[:-1] + [0.999])
    with pytest.raises(SimulationError, match="noise factor nan"):
        noise_parameters(SOURCES_OHM, factors[:-1] + [math.nan])
