import math
import re
import shutil
from pathlib import Path

from branch_sim import SPICEINIT, SimulationError, batch, printed
from hootir import stage1

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "gate_noise.sp"
BOLTZMANN = 1.380649e-23


# DECK

def reactance_line(x_ohm, f_hz):
    """The element from the source resistor to the gate that has x_ohm at f_hz."""
    w = 2 * math.pi * f_hz
    if x_ohm > 0:
        return f"lsource series g {x_ohm / w:.9e}"
    if x_ohm < 0:
        return f"csource series g {1 / (w * -x_ohm):.9e}"
    return "vshort series g 0"


def write_deck(folder, device, impedance, f_hz):
    """device holds model, w_um, l_um, ng, vgs, vds, process and temp, as magnitudes."""
    sign = -1 if device["model"].endswith("pmos") else 1
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    deck = folder / "noise.sp"
    deck.write_text(DECK.read_text().format(
        r_ohm=f"{impedance.real:.9g}", x_ohm=f"{impedance.imag:.9g}",
        reactance=reactance_line(impedance.imag, f_hz), process=device["process"],
        temp=device["temp"], vg=f"{sign * device['vgs']:.9g}", vd=f"{sign * device['vds']:.9g}",
        model=device["model"], w_um=f"{device['w_um']:g}", l_um=f"{device['l_um']:g}",
        ng=device["ng"], frequency=f"{f_hz:.9g}"))
    return deck


# RUN

def noise_factor(folder, device, impedance, f_hz):
    """Noise factor from one source impedance by ngspice's .noise, with the source resistor
    at the circuit's temperature."""
    if not impedance.real > 0:
        raise SimulationError(f"a source of {impedance} ohm has no resistor")
    done, tail = batch(write_deck(folder, device, impedance, f_hz))
    if re.search(r"error", done.stdout + done.stderr, re.IGNORECASE):
        raise SimulationError(f"ngspice reported an error:{tail}")
    try:
        value = printed(done.stdout, "input_noise")
    except ValueError:
        raise SimulationError(f"ngspice printed a garbled input_noise:{tail}") from None
    if not (math.isfinite(value) and value > 0):
        raise SimulationError(f"ngspice printed input_noise = {value!r}:{tail}")
    return value ** 2 / (4 * BOLTZMANN * (device["temp"] + 273.15) * impedance.real)


# FIT

def noise_parameters(impedances, factors):
    """NFmin (dB), Rn (ohm) and Yopt (S) from noise factors at five or more source
    impedances, by the tool's own fit."""
    impedances = list(impedances)
    factors = list(factors)
    if len(impedances) < 5 or len(factors) != len(impedances):
        raise SimulationError("the fit needs one noise factor at each of five or more sources")
    try:
        found = stage1.fit_noise_parameters([(1 / complex(z), float(f))
                                             for z, f in zip(impedances, factors)])
    except stage1.Stage1Error as error:
        raise SimulationError(f"the noise factors admit no fit: {error}") from None
    return {"nf_min_db": found.nf_min_db, "rn_ohm": found.rn_ohm, "y_opt_s": found.y_opt_s}
