import math
import re
import shutil
from pathlib import Path

import numpy as np

from branch_sim import SPICEINIT, SimulationError, batch, printed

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
    """NFmin (dB), Rn (ohm) and Yopt (S) from noise factors at source impedances.

    F = Fmin + (Rn / Gs) |Ys - Yopt|^2 is linear in Fmin - 2 Rn Gopt, Rn, -2 Rn Bopt and
    Rn |Yopt|^2 once both sides are multiplied by Gs, so least squares gives all four.
    """
    admittance = 1 / np.asarray(impedances, dtype=complex)
    factors = np.asarray(factors, dtype=float)
    if len(admittance) < 5 or factors.shape != admittance.shape:
        raise SimulationError("the fit needs one noise factor at each of five or more sources")
    if not np.all(np.isfinite(factors)) or np.any(factors < 1):
        raise SimulationError(f"noise factors must be finite and at least 1, got {factors}")
    g, b = admittance.real, admittance.imag
    matrix = np.column_stack([g, g ** 2 + b ** 2, b, np.ones_like(g)])
    (offset, rn, slope, magnitude), *_ = np.linalg.lstsq(matrix, factors * g, rcond=None)
    if not rn > 0:
        raise SimulationError(f"the fit gives Rn = {rn:.4g} ohm")
    b_opt = -slope / (2 * rn)
    g_squared = magnitude / rn - b_opt ** 2
    if not g_squared > 0:
        raise SimulationError("the fit gives no real Gopt")
    g_opt = math.sqrt(g_squared)
    f_min = offset + 2 * rn * g_opt
    if not f_min >= 1:
        raise SimulationError(f"the fit gives Fmin = {f_min:.4g}")
    return {"nf_min_db": 10 * math.log10(f_min), "rn_ohm": float(rn),
            "y_opt_s": complex(g_opt, b_opt)}
