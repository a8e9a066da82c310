import math
import re
import shutil
from pathlib import Path

import numpy as np

from branch_sim import PDK_ROOT, SPICEINIT, SimulationError, batch, printed

MODELS = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
FINGER_UM = 2.0  # the tables' finger width
GROUND = "gnd"
BIAS_GATES = {"vb1": "m1", "vb2": "m2"}  # bias node and the device whose gate it holds
TAIL = "mt"
OUTPUT = "m3"
KICK_NODE = "x"
EMF_NODE = "emf"
DATA_FILE = "ring.dat"

# SOLVER LIMITS
TAIL_STEPS = 8
TAIL_TOLERANCE = 1e-5
NOT_CONVERGED = "nodex_sim: tail current not converged"

# KICKED TRANSIENT
KICK_A = 1e-7  # small enough that the fastest growing case stays linear over the run
KICK_DELAY_S = 0.1e-9
KICK_WIDTH_S = 20e-12
KICK_EDGE_S = 5e-12
STOP_S = 60e-9
MAX_STEP_S = 4e-12
EARLY_WINDOW_S = (20e-9, 30e-9)
LATE_WINDOW_S = (50e-9, 60e-9)
FIT_RESIDUAL = 0.1  # greatest rms residual of a window's fit over the ring's amplitude
LEAST_CROSSINGS = 20
FIT_PASSES = 6
GROWTH_TOLERANCE_PER_S = 1e5


# NETLIST

def spice_node(node):
    return "0" if node == GROUND else node


def finger_count(name, w_um):
    count = w_um / FINGER_UM
    if abs(count - round(count)) > 1e-9 or round(count) < 1:
        raise SimulationError(f"{name}: W {w_um} um is no whole number of {FINGER_UM} um fingers")
    return round(count)


def gate_bias(elements):
    """Voltage of each bias node: the gate voltage that the tables' point assumes."""
    points = {name: values[0] for kind, name, _, values in elements if kind == "mos"}
    bias = {}
    for node, device in BIAS_GATES.items():
        if device not in points:
            raise SimulationError(f"the chain holds no {device} to bias {node}")
        bias[node] = float(points[device]["vgs"]) + float(points[device]["vsb"])
    return bias


def netlist(elements, corner, drive=False):
    """Instance lines of the chain, every drain through a 0 V source named Vd_<device>.

    With drive, the source resistor returns to an AC source of 1 V instead of ground.
    """
    used = {node for _, _, nodes, _ in elements for node in nodes}
    lines = ["* SUPPLY AND BIAS", f"Vvdd vdd 0 {corner.vdd}"]
    lines += [f"V{node} {node} 0 {value:.9g}" for node, value in gate_bias(elements).items()]
    if drive:
        lines.append(f"V{EMF_NODE} {EMF_NODE} 0 dc 0 ac 1")
    lines += ["", "* CHAIN"]
    sourced = False
    for kind, name, nodes, values in elements:
        a, b = (spice_node(node) for node in nodes[:2])
        if kind == "r":
            if drive and name == "rs":
                if b != "0":
                    raise SimulationError(f"rs runs from {nodes[0]} to {nodes[1]}, not to ground")
                b, sourced = EMF_NODE, True
            lines.append(f"R{name} {a} {b} {values[0]:.9g}")
        elif kind == "c":
            lines.append(f"C{name} {a} {b} {values[0]:.9g}")
        elif kind == "l":
            inner = f"{name}_loss"
            if inner in used:
                raise SimulationError(f"node {inner} is taken, so {name} cannot split its loss")
            lines.append(f"L{name} {a} {inner} {values[0]:.9g}")

            # ngspice refuses a resistor of 0 ohm, so a lossless spiral keeps a micro-ohm
            lines.append(f"R{name}_loss {inner} {b} {max(values[1], 1e-6):.9g}")
        elif kind == "mos":
            drain, gate, source, bulk = (spice_node(node) for node in nodes)
            size = values[1]
            sensed = f"{name}_d"
            if sensed in used:
                raise SimulationError(f"node {sensed} is taken, so {name} cannot sense its drain")
            lines.append(f"Vd_{name} {drain} {sensed} 0")
            lines.append(f"X{name} {sensed} {gate} {source} {bulk} {size['model']} "
                         f"w={size['w_um']:.9g}u l={size['l_um']:.9g}u "
                         f"ng={finger_count(name, size['w_um'])}")
        elif kind == "iref":
            lines.append(f"I{name} {a} {b} dc {values[0]:.9e}")
        else:
            raise SimulationError(f"{name}: unknown element kind {kind!r}")
    if drive and not sourced:
        raise SimulationError("the chain holds no rs to drive")
    return lines


def with_iref(elements, iref_a):
    """The chain with its reference current set to iref_a."""
    found = [element for element in elements if element[0] == "iref"]
    if len(found) != 1:
        raise SimulationError(f"the chain holds {len(found)} reference currents, not one")
    return [(kind, name, nodes, (iref_a,)) if kind == "iref" else (kind, name, nodes, values)
            for kind, name, nodes, values in elements]


def devices(elements):
    return [name for kind, name, _, _ in elements if kind == "mos"]


def write_deck(folder, title, elements, corner, control, drive=False, extra=()):
    deck = Path(folder) / "nodex.sp"
    lines = [title, f".lib {MODELS} mos_{corner.process}", f".temp {corner.temp}", "",
             "* The kicked ring is nanovolts on a level of a volt, so the tolerances are tight",
             "* and the results are written with 15 digits",
             ".options reltol=1e-6 abstol=1e-15 vntol=1e-12", ""]
    lines += netlist(elements, corner, drive) + list(extra)
    lines += ["", ".control", "set noaskquit", "set num_threads=1", "set numdgt=15", *control,
              ".endc", ".end", ""]
    deck.write_text("\n".join(lines))
    return deck


def operating_point_lines(elements):
    """Control lines that print the drain current of every transistor as id_<device>."""
    lines = []
    for name in devices(elements):
        lines += [f"let id_{name} = i(Vd_{name})", f"print id_{name}"]
    return lines


# RUN

def run(deck):
    """Run one deck in batch mode in its own folder; the standard output."""
    deck = Path(deck)
    folder = deck.parent
    if not deck.is_file():
        raise SimulationError(f"no deck {deck}")
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on the path")
    shutil.copy(SPICEINIT, folder / ".spiceinit")

    done, tail = batch(deck)
    faults = re.findall(r"^.*\berror\b.*$", done.stdout + "\n" + done.stderr, re.M | re.I)
    if faults:
        raise SimulationError(f"ngspice reported {faults[0].strip()!r}:{tail}")
    return done.stdout


def drain_currents(stdout, elements):
    return {name: printed(stdout, f"id_{name}") for name in devices(elements)}


# KICKED TRANSIENT

def read_trace(path):
    """Time and voltage from a wrdata file of two columns."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no data file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            row = []
        if len(row) != 2 or not all(math.isfinite(value) for value in row):
            raise SimulationError(f"{path} line {number} is garbled: {line!r}")
        rows.append(row)
    if len(rows) < 3:
        raise SimulationError(f"{path} holds {len(rows)} points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SimulationError(f"{path}: time does not rise")
    return data[:, 0], data[:, 1]


def window(t, v, span):
    inside = (t >= span[0]) & (t <= span[1])
    if t[0] > span[0] or t[-1] < span[1] or inside.sum() < 10:
        raise SimulationError(f"the trace does not cover {span[0]:.3g} to {span[1]:.3g} s")
    return t[inside], v[inside]


def ring_frequency(t, v):
    """Frequency from the rising zero crossings of the trace less a straight line."""
    ripple = v - np.polyval(np.polyfit(t, v, 1), t)
    rising = np.nonzero((ripple[:-1] < 0) & (ripple[1:] >= 0))[0]
    if len(rising) < LEAST_CROSSINGS:
        raise SimulationError(f"{len(rising)} rising zero crossings, fewer than {LEAST_CROSSINGS}")
    crossings = t[rising] - ripple[rising] * (t[rising + 1] - t[rising]) / (
        ripple[rising + 1] - ripple[rising])
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def ring_amplitude(t, v, f_hz, growth_per_s, checked=True):
    """Amplitude at the window's middle of a sinusoid of f_hz under an envelope that grows
    at growth_per_s, fitted on an offset and a slope."""
    centred = t - t.mean()
    phase = 2 * math.pi * f_hz * centred
    envelope = np.exp(growth_per_s * centred)
    basis = np.column_stack([np.ones_like(t), centred, envelope * np.cos(phase),
                             envelope * np.sin(phase)])
    weights, *_ = np.linalg.lstsq(basis, v, rcond=None)
    amplitude = math.hypot(weights[2], weights[3])
    residual = np.sqrt(np.mean((v - basis @ weights) ** 2))
    if not amplitude > 0 or (checked and residual > FIT_RESIDUAL * amplitude):
        raise SimulationError(f"the window holds no clean ring: amplitude {amplitude:.3g} V, "
                              f"rms residual {residual:.3g} V")
    return amplitude


def ring_growth(early, late, f_hz):
    """Growth rate of the ring between two windows, 1/s.

    Each pass fits both windows under the envelope that the previous pass found, so that a
    fast growth within a window does not spoil its fit.
    """
    spacing = late[0].mean() - early[0].mean()
    growth, change = 0.0, math.inf
    for step in range(FIT_PASSES):
        last = step == FIT_PASSES - 1
        ratio = (ring_amplitude(*late, f_hz, growth, last)
                 / ring_amplitude(*early, f_hz, growth, last))
        change, growth = abs(math.log(ratio) / spacing - growth), math.log(ratio) / spacing
    if change > GROWTH_TOLERANCE_PER_S:
        raise SimulationError(f"the growth rate of the ring is not settled: {growth:.4g} /s, "
                              f"last change {change:.3g} /s")
    return growth


def kicked_ring(folder, elements, corner, iref_a):
    """If, growth rate and ring frequency at node X after a short current pulse into it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DATA_FILE).unlink(missing_ok=True)
    if KICK_NODE not in {node for _, _, nodes, _ in elements for node in nodes}:
        raise SimulationError(f"the chain has no node {KICK_NODE}")
    chain = with_iref(elements, iref_a)
    kick = (f"Ikick 0 {KICK_NODE} pulse(0 {KICK_A:.6g} {KICK_DELAY_S:.6g} {KICK_EDGE_S:.6g} "
            f"{KICK_EDGE_S:.6g} {KICK_WIDTH_S:.6g} 1)")
    control = ["op", *operating_point_lines(chain), "",
               "* RING AT X",
               f"tran {MAX_STEP_S:.6g} {STOP_S:.6g} 0 {MAX_STEP_S:.6g}",
               f"let ring = v({KICK_NODE}) - v({KICK_NODE})[0]",
               "set wr_singlescale",
               f"wrdata {DATA_FILE} ring"]
    deck = write_deck(folder, f"kicked node x at {corner.name}", chain, corner, control,
                      extra=["", "* KICK", kick])
    stdout = run(deck)
    currents = drain_currents(stdout, chain)

    t, v = read_trace(folder / DATA_FILE)
    early, late = window(t, v, EARLY_WINDOW_S), window(t, v, LATE_WINDOW_S)
    f_hz = ring_frequency(*late)
    growth = ring_growth(early, late, f_hz)
    return {"if_a": currents[TAIL], "iref_a": iref_a, "growth_per_s": growth, "ring_hz": f_hz,
            "currents": currents}


def oscillation_onset(folder, elements, corner, iref_span_a, steps):
    """The reference current at which the ring at X turns from decay to growth, found by
    bisection, and If and the ring frequency there."""
    folder = Path(folder)
    low = kicked_ring(folder / "low", elements, corner, iref_span_a[0])
    high = kicked_ring(folder / "high", elements, corner, iref_span_a[1])
    if not low["growth_per_s"] < 0 < high["growth_per_s"]:
        raise SimulationError(f"iref {iref_span_a[0]:.4g} to {iref_span_a[1]:.4g} A does not "
                              f"bracket the onset: growth {low['growth_per_s']:.4g} and "
                              f"{high['growth_per_s']:.4g} /s")
    for step in range(steps):
        middle = kicked_ring(folder / f"step{step}", elements, corner,
                             (low["iref_a"] + high["iref_a"]) / 2)
        if middle["growth_per_s"] < 0:
            low = middle
        else:
            high = middle

    # onset between the last two runs
    share = low["growth_per_s"] / (low["growth_per_s"] - high["growth_per_s"])
    onset = kicked_ring(folder / "onset", elements, corner,
                        low["iref_a"] + share * (high["iref_a"] - low["iref_a"]))
    if not low["growth_per_s"] <= onset["growth_per_s"] <= high["growth_per_s"]:
        raise SimulationError(f"growth {onset['growth_per_s']:.4g} /s at the onset lies outside "
                              f"the last bracket, {low['growth_per_s']:.4g} to "
                              f"{high['growth_per_s']:.4g} /s")
    return {**onset, "low": low, "high": high}


# AC GAIN

def ac_gain(folder, elements, corner, f_hz, if_a):
    """Drain current of M3 per volt of source EMF, with Iref set so that Mt carries if_a."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    iref = [values[0] for kind, _, _, values in elements if kind == "iref"]
    if len(iref) != 1:
        raise SimulationError(f"the chain holds {len(iref)} reference currents, not one")
    control = ["* TAIL CURRENT",
               f"let iref_now = {iref[0]:.9e}",
               f"let target = {if_a:.9e}",
               f"repeat {TAIL_STEPS}",
               "  alter Iiref dc = $&iref_now",
               "  op",
               f"  let measured = i(Vd_{TAIL})",
               "  let tail_error = abs(measured / target - 1)",
               "  let iref_used = iref_now",
               "  let iref_now = iref_now * target / measured",
               "end",
               "print iref_used",
               "print tail_error",
               f"if tail_error > {TAIL_TOLERANCE}",
               f"  echo {NOT_CONVERGED}",
               "end",
               *operating_point_lines(elements), "",
               "* GAIN",
               f"ac lin 1 {f_hz:.9e} {f_hz:.9e}",
               f"let gain_real = real(i(Vd_{OUTPUT}))",
               f"let gain_imag = imag(i(Vd_{OUTPUT}))",
               "print gain_real",
               "print gain_imag"]
    deck = write_deck(folder, f"gain of the chain at {corner.name}", elements, corner, control,
                      drive=True)
    stdout = run(deck)
    if NOT_CONVERGED in stdout:
        raise SimulationError(f"tail current not within {TAIL_TOLERANCE} of {if_a} A")
    currents = drain_currents(stdout, elements)
    return {"gain": complex(printed(stdout, "gain_real"), printed(stdout, "gain_imag")),
            "if_a": currents[TAIL], "iref_a": printed(stdout, "iref_used"), "currents": currents}
