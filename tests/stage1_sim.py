import math
import re
from pathlib import Path

from branch_sim import ROOT, SimulationError
from hootir import stage1
from hootir.nodex import F_WANTED_HZ
from nodex_sim import run

STAGE1 = ROOT / "build" / "xschem" / "stage1.spice"
SPIRAL_LIBRARY = ROOT / "models" / "inductor2.spice"
BOLTZMANN = 1.380649e-23  # J/K
SOURCE_K = 290.0
LOAD_NAME = "XLd1"  # the instance of Ld1 in the stage1 netlist
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


# PARSING

def read_printed(output, names):
    """The values that ngspice printed as `name = value`, each exactly once and finite."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (.*)$", output, re.M)
        if not found:
            raise SimulationError(f"ngspice printed no {name}")
        if len(found) > 1:
            raise SimulationError(f"ngspice printed {name} {len(found)} times")
        text = found[0].strip()
        if not NUMBER.fullmatch(text):
            raise SimulationError(f"ngspice printed a garbled {name}: {text!r}")
        value = float(text)
        if not math.isfinite(value):
            raise SimulationError(f"ngspice printed {name} = {text}, not a finite number")
        values[name] = value
    return values


def without_load(netlist):
    """The stage1 netlist without Ld1, whose line must appear exactly once from x to vdd."""
    lines = netlist.splitlines()
    found = [k for k, line in enumerate(lines) if line.split()[:1] == [LOAD_NAME]]
    if len(found) != 1:
        raise SimulationError(f"the stage1 netlist holds {len(found)} {LOAD_NAME} lines, not one")
    if lines[found[0]].split()[1:3] != ["x", "vdd"]:
        raise SimulationError(f"{LOAD_NAME} does not run from x to vdd: {lines[found[0]]!r}")
    return "\n".join(lines[:found[0]] + lines[found[0] + 1:]) + "\n"


# DECK

def write_deck(folder, title, corner, vb1_v, vdd_v, circuit, control, netlist, spirals,
               drop_load=False):
    """A deck around the stage1 netlist: the corner's models, the supply, the gate bias and
    the given circuit and control lines. The cell's vdd pin draws through Vsupply."""
    netlist, spirals = Path(netlist), Path(spirals)
    for path, what in ((netlist, "stage1 netlist"), (spirals, "spiral library")):
        if not path.is_file():
            raise SimulationError(f"no {what} {path}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = netlist.read_text()
    if not re.search(r"^\.subckt\s+stage1\s+rfin\s+vb1\s+x\s+vdd\s+vss\s*$", cell, re.M | re.I):
        raise SimulationError(f"{netlist} holds no .subckt stage1 rfin vb1 x vdd vss")
    if drop_load:
        cell = without_load(cell)
    (folder / "stage1.spice").write_text(cell)
    deck = folder / "stage1.sp"
    deck.write_text("\n".join([
        title,
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".lib cornerRES.lib res_{corner.res}",
        f".lib cornerCAP.lib cap_{corner.cap}",
        f".temp {corner.temp:g}",
        f'.include "{spirals}"',
        ".include stage1.spice",
        "",
        "* SUPPLY AND BIAS",
        f"Vvdd vdd 0 {vdd_v:.9g}",
        "Vsupply vdd vdd_cell 0",
        f"Vvb1 vb1 0 {vb1_v:.9g}",
        "xdut rfin vb1 x vdd_cell 0 stage1",
        "",
        *circuit,
        "",
        ".control",
        "set noaskquit",
        "set num_threads=1",
        "set numdgt=12",
        "op",
        "let id_a = i(Vsupply)",
        "print id_a",
        *control,
        ".endc",
        ".end",
        ""]))
    return deck


# INPUT IMPEDANCE

def input_impedance(folder, corner, vb1_v, f_hz, vdd_v=None, load=None, netlist=STAGE1,
                    spirals=SPIRAL_LIBRARY):
    """Impedance into rfin at each frequency, and the drain current of M1c.

    Without a load, node X is held at the supply (AC ground) by Vhold. A load is netlist
    text that takes its place at node X, beside Ld1; its own DC paths into node X then add
    to the current of the cell's vdd pin."""
    frequencies = [float(f) for f in f_hz]
    if not frequencies or not all(f > 0 and math.isfinite(f) for f in frequencies):
        raise SimulationError(f"frequencies must be positive and finite, got {f_hz!r}")
    circuit = ["* DRIVE AND NODE X", "Iin 0 rfin dc 0 ac 1"]
    circuit += ["Vhold vdd_cell x 0"] if load is None else ["* LOAD", load]
    control = []
    for k, f in enumerate(frequencies):
        control += [f"ac lin 1 {f:.9g} {f:.9g}", f"let zin_re_{k} = real(v(rfin))",
                    f"let zin_im_{k} = imag(v(rfin))", f"print zin_re_{k}", f"print zin_im_{k}"]
    deck = write_deck(folder, "stage1 input impedance", corner, vb1_v,
                      corner.vdd if vdd_v is None else vdd_v, circuit, control, netlist, spirals)
    output = run(deck)
    names = ["id_a"] + [f"zin_{part}_{k}" for k in range(len(frequencies)) for part in ("re", "im")]
    values = read_printed(output, names)
    return {"id_a": values["id_a"],
            "z_ohm": [complex(values[f"zin_re_{k}"], values[f"zin_im_{k}"])
                      for k in range(len(frequencies))]}


# NOISE

def source_lines(y_source_s, f_hz):
    """A Norton source of admittance y_source_s at rfin, driven by a current of 1 A.

    The source resistor is noiseless: ngspice 45 takes the thermal noise of a resistor
    given temp= at that temperature in kelvin plus tnom in Celsius, so the noise of Gs at
    290 K is added to the input-referred noise in noise_factor instead."""
    gs, bs = y_source_s.real, y_source_s.imag
    if not (gs > 0 and math.isfinite(gs) and math.isfinite(bs)):
        raise SimulationError(f"a source admittance needs Gs > 0 and a finite Bs, "
                              f"got {y_source_s!r}")
    w = 2 * math.pi * f_hz
    lines = ["Isource 0 rfin dc 0 ac 1", f"Rsource rfin 0 {1 / gs:.12g} noisy=0"]
    if bs > 0:
        lines.append(f"Csource rfin 0 {bs / w:.12g}")
    elif bs < 0:
        lines.append(f"Lsource rfin 0 {-1 / (w * bs):.12g}")
    return lines


def noise_factor(folder, corner, vb1_v, y_source_s, f_hz=F_WANTED_HZ, vdd_v=None,
                 netlist=STAGE1, spirals=SPIRAL_LIBRARY):
    """Noise factor of stage 1 at rfin from a source admittance held at 290 K, into the drain
    current of M1c, and the drain current.

    Ld1 runs from node X to vdd, both held, so its noise would circulate through Vhold; the
    deck leaves it out, as the tool does for its noise parameters."""
    circuit = ["* SOURCE", *source_lines(complex(y_source_s), f_hz), "",
               "* OUTPUT", "Vhold vdd_cell x 0", "Fcopy 0 out Vhold 1", "Rout out 0 1 noisy=0"]
    control = [f"noise v(out) Isource lin 1 {f_hz:.9g} {f_hz:.9g}",
               "let inoise_a = inoise_spectrum", "print inoise_a"]
    deck = write_deck(folder, "stage1 noise factor", corner, vb1_v,
                      corner.vdd if vdd_v is None else vdd_v, circuit, control, netlist, spirals,
                      drop_load=True)
    values = read_printed(run(deck), ["id_a", "inoise_a"])
    source_noise = 4 * BOLTZMANN * SOURCE_K * complex(y_source_s).real
    return {"id_a": values["id_a"], "factor": 1 + values["inoise_a"] ** 2 / source_noise}


def noise_factors(folder, corner, vb1_v, admittances, f_hz=F_WANTED_HZ, vdd_v=None,
                  netlist=STAGE1, spirals=SPIRAL_LIBRARY):
    """(Ys, F) for each source admittance, each run in a folder of its own."""
    samples = []
    for k, y in enumerate(admittances):
        found = noise_factor(Path(folder) / f"source{k}", corner, vb1_v, y, f_hz, vdd_v, netlist,
                             spirals)
        samples.append((complex(y), found["factor"]))
    return samples


def noise_parameters(folder, corner, vb1_v, admittances, f_hz=F_WANTED_HZ, vdd_v=None,
                     netlist=STAGE1, spirals=SPIRAL_LIBRARY):
    """NFmin, Rn and Yopt at rfin by the tool's fit of the noise factors."""
    samples = noise_factors(folder, corner, vb1_v, admittances, f_hz, vdd_v, netlist, spirals)
    try:
        return stage1.fit_noise_parameters(samples)
    except stage1.Stage1Error as error:
        raise SimulationError(f"the noise factors admit no fit: {error}") from None
