import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from hootir import extraction
from hootir.notch import read_corners

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
SPICEINIT = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
CORE = ROOT / "xschem" / "notch_core.spice"
NOTCH = ROOT / "xschem" / "notch.spice"
SPIRAL_LIBRARY = ROOT / "models" / "inductor2.spice"
CORNERS = {corner.name: corner for corner in read_corners(ROOT / "signoff" / "irlna.limits.toml")}

TAIL_STEPS = 6
TAIL_TOLERANCE = 1e-4
TIMEOUT_S = 300
NOT_CONVERGED = "branch_sim: tail current not converged"
DATA_FILE = "branch.dat"


class SimulationError(Exception):
    pass


def batch(deck):
    """Run a deck in batch mode in its own folder; the finished run and the tail of its output."""
    # One thread a run, and the kit's .spiceinit needs PDK_ROOT and PDK to find its models
    environment = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                              text=True, timeout=TIMEOUT_S, env=environment)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice did not finish within {TIMEOUT_S} s") from error
    tail = f"\n{done.stdout[-1500:]}\n{done.stderr[-1500:]}"
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode}:{tail}")
    return done, tail


# NETLIST READING

def spice_number(text):
    value = extraction.spice_number(text)
    if value is None:
        raise SimulationError(f"not a number: {text!r}")
    return value


def notch_line(name):
    """The instance line of one device in the notch netlist."""
    for line in NOTCH.read_text().splitlines():
        if line.split()[:1] == [name]:
            return line
    raise SimulationError(f"{NOTCH} holds no {name} line")


def cn_lines():
    """The instance lines of the units of Cn in the notch netlist."""
    found = [line for line in NOTCH.read_text().splitlines() if re.match(r"^XCn\d+ ", line)]
    if not found:
        raise SimulationError(f"{NOTCH} holds no XCn1 line")
    return found


def core_lines(core):
    lines, inside = [], False
    for line in core.read_text().splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "notch_core"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return lines
        elif inside and words:
            lines.append(words)
    raise SimulationError(f"{core} holds no complete .subckt notch_core")


def mirror_ratio(core):
    """W(Mr) / W(Mt): total width of the diode devices on inotch over that of the tail devices."""
    diode = tail = 0.0
    for words in core_lines(core):
        if len(words) < 6 or words[0][0] not in "xm" or "mos" not in words[5] or words[2] != "inotch":
            continue
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        width = spice_number(values.get("w", "0")) * spice_number(values.get("m", "1"))
        if "inotch" in (words[1], words[3]):
            diode += width
        else:
            tail += width
    if diode <= 0 or tail <= 0:
        raise SimulationError(f"{core}: no mirror devices on inotch, so pass iref_guess_a")
    return diode / tail


# DECK

def write_deck(folder, corner, core, spiral_line, drain, with_cn, if_a, iref_a, window_hz, points):
    drain_node = "drain" if drain == "vdd" else "x"
    drain_sense = "Vdrain vdd drain 0\n" if drain == "vdd" else ""
    sense = "Vdrain" if drain == "vdd" else "Vchoke"
    cn_line = "".join(line + "\n" for line in cn_lines()) if with_cn else ""
    deck = folder / "branch.sp"
    deck.write_text(f"""notch branch at {corner.name}
.lib cornerMOSlv.lib mos_{corner.process}
.lib cornerCAP.lib cap_{corner.cap}
.temp {corner.temp}
.include "{SPIRAL_LIBRARY}"
.include "{core}"

* SUPPLY AND CHOKE
Vdd vdd 0 {corner.vdd}
Vss vss 0 0
Vchoke vdd choke 0
Lchoke choke x 1
Iin 0 x dc 0 ac 1

* BRANCH
{spiral_line}
{drain_sense}xcore gate inotch {drain_node} vss notch_core
Iref vdd inotch dc {iref_a:.9e}
{cn_line}
.control
set noaskquit

* TAIL CURRENT
let iref_now = {iref_a:.9e}
let target = {if_a:.9e}
repeat {TAIL_STEPS}
  alter Iref dc = $&iref_now
  op
  let measured = i({sense})
  let error = abs(measured / target - 1)
  let iref_used = iref_now
  let iref_now = iref_now * target / measured
end
print iref_used
print measured
print error
if error > {TAIL_TOLERANCE}
  echo {NOT_CONVERGED}
end

* IMPEDANCE AT X
ac lin {points} {window_hz[0]:.9e} {window_hz[1]:.9e}
let zr = real(v(x))
let zi = imag(v(x))
set wr_singlescale
wrdata {DATA_FILE} zr zi
.endc
.end
""")
    return deck


# RESULTS

def read_data(path, count=None):
    """Frequency and complex impedance from a wrdata file of three columns."""
    if not path.is_file():
        raise SimulationError(f"no data file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            row = []
        if len(row) != 3 or not all(math.isfinite(value) for value in row):
            raise SimulationError(f"{path} line {number} is garbled: {line!r}")
        rows.append(row)
    if len(rows) < 3 or (count is not None and len(rows) != count):
        raise SimulationError(f"{path} holds {len(rows)} points, expected {count or 'at least 3'}")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SimulationError(f"{path}: frequencies do not rise")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def inner_extreme(values, kind):
    """Index of the least or greatest value, which must lie inside the window."""
    k = int(np.argmin(values) if kind == "least" else np.argmax(values))
    if k == 0 or k == len(values) - 1:
        raise SimulationError(f"the {kind} |Z| lies at an end of the window")
    return k


def printed(stdout, name):
    found = re.findall(rf"^{name} = (\S+)$", stdout, re.M)
    if not found:
        raise SimulationError(f"ngspice printed no {name}")
    return float(found[-1])


# RUN

def simulate_branch(folder, corner, if_a, drain="vdd", core=CORE, spiral_line=None, with_cn=False,
                    window_hz=(3.5e9, 5e9), step_hz=1e5, iref_guess_a=None):
    if drain not in ("vdd", "x"):
        raise ValueError(f"drain must be 'vdd' or 'x', not {drain!r}")
    core = Path(core).resolve()
    if not core.is_file():
        raise SimulationError(f"no core netlist {core}")
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on the path")
    if spiral_line is None:
        spiral_line = notch_line("XLf")
    iref_a = iref_guess_a if iref_guess_a is not None else if_a * mirror_ratio(core)
    points = round((window_hz[1] - window_hz[0]) / step_hz) + 1

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / DATA_FILE).unlink(missing_ok=True)
    deck = write_deck(folder, corner, core, spiral_line, drain, with_cn, if_a, iref_a,
                      window_hz, points)

    done, tail = batch(deck)
    if NOT_CONVERGED in done.stdout:
        raise SimulationError(f"tail current not within {TAIL_TOLERANCE} of {if_a} A:{tail}")
    measured = printed(done.stdout, "measured")
    if abs(measured / if_a - 1) > TAIL_TOLERANCE:
        raise SimulationError(f"tail current {measured} A against {if_a} A:{tail}")

    frequency, z = read_data(folder / DATA_FILE, points)
    null = inner_extreme(abs(z), "least")
    result = {"f_null_hz": float(frequency[null]), "z_null": complex(z[null]), "if_a": measured,
              "iref_a": printed(done.stdout, "iref_used")}
    if with_cn:
        pole = inner_extreme(abs(z), "greatest")
        result.update(f_pole_hz=float(frequency[pole]), z_pole=complex(z[pole]))
    return result
