import math
import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from hootir.sizes import SET_PINS

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = Path(__file__).resolve().parent / "templates" / "drawn_zin.sp.j2"
TARGET = "drawn-notch"

# SWEEP
# The grid and the parabola are those of the zin bench, so that a round sees the null as
# the sign-off does.
START_HZ = 3.5e9
STOP_HZ = 8.0e9
STEP_HZ = 1e6
DATA = "zin.dat"
DONE = "drawn_zin: done"

# LIMITS
BUILD_TIMEOUT_S = 1800  # hang guards only
RUN_TIMEOUT_S = 600


class DrawnError(Exception):
    """A drawn notch that cannot be built, simulated or read."""


@dataclass(frozen=True)
class Measured:
    f_hz: float  # null of abs(Z) into x
    r_ohm: float  # real part of Z there
    if_a: float  # tail current through the drain of Mn


@dataclass(frozen=True)
class Views:
    """What one round's build leaves: the notch's extraction, the generator's netlist and
    the spiral model, each a path."""
    notch: Path
    generator: Path
    spiral_model: Path


def views(folder):
    folder = Path(folder)
    return Views(folder / "extraction" / "notch.spice", folder / "xschem" / "notch_bias.spice",
                 folder / "models" / "inductor2.spice")


# BUILD

def _tail(text, count=12):
    return " | ".join(text.strip().splitlines()[-count:])


def build(folder, sizes_text):
    """Draw and extract the notch of a sizes text in its own folder, through the Makefile."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    sizes = folder / "sizes.toml"
    sizes.write_text(sizes_text, encoding="utf-8")
    relative = os.path.relpath(folder, ROOT)
    command = ["make", "--no-print-directory", f"BUILD={relative}", f"SIZES={relative}/sizes.toml",
               TARGET]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                              timeout=BUILD_TIMEOUT_S, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise DrawnError(f"{folder}: the build did not finish within {BUILD_TIMEOUT_S} s") from None
    (folder / "build.out").write_text(done.stdout + done.stderr, encoding="utf-8")
    if done.returncode != 0:
        raise DrawnError(f"{folder}: make {TARGET} failed: {_tail(done.stdout + done.stderr)}")
    found = views(folder)
    for path in (found.notch, found.generator, found.spiral_model):
        if not path.is_file() or path.stat().st_size == 0:
            raise DrawnError(f"{folder}: the build left no {path.name}")
    return found


# DECK

def setting_pins(setting):
    """Nets of nset2 to nset0 for a setting: vdd for a one, ground for a zero."""
    if not (isinstance(setting, int) and 0 <= setting < 2 ** SET_PINS):
        raise DrawnError(f"setting {setting!r} is not one of 0 to {2 ** SET_PINS - 1}")
    return " ".join("vdd" if setting >> k & 1 else "0" for k in reversed(range(SET_PINS)))


def kit_models():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def deck(corner, found, setting):
    environment = jinja2.Environment(undefined=jinja2.StrictUndefined, trim_blocks=True,
                                     lstrip_blocks=True, keep_trailing_newline=True)
    template = environment.from_string(TEMPLATE.read_text(encoding="utf-8"))
    points = int(round((STOP_HZ - START_HZ) / STEP_HZ)) + 1
    return template.render(corner=corner, setting=setting, pins=setting_pins(setting),
                           models=kit_models() / "models", spiral_model=found.spiral_model.resolve(),
                           notch=found.notch.resolve(), generator=found.generator.resolve(),
                           points=points, start_hz=f"{START_HZ:.6g}", stop_hz=f"{STOP_HZ:.6g}",
                           data=DATA)


# READING

def _number(text, what, where):
    try:
        value = float(text)
    except ValueError:
        raise DrawnError(f"{where}: {what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DrawnError(f"{where}: {what} is {text}")
    return value


def read_current(output, where):
    """if_ma of the run's output, in A; the line must be there exactly once."""
    values = [line.split("=", 1)[1].strip() for line in output.splitlines()
              if line.split("=", 1)[0].strip() == "if_ma" and "=" in line]
    if len(values) != 1:
        raise DrawnError(f"{where}: the run printed if_ma {len(values)} times, where once is "
                         "expected")
    if DONE not in output:
        raise DrawnError(f"{where}: the run did not reach its end")
    current = _number(values[0], "if_ma", where) * 1e-3
    if current <= 0:
        raise DrawnError(f"{where}: if_ma is {values[0]}, no tail current flows")
    return current


def read_sweep(path):
    """Frequency and complex impedance of the data file that wrdata wrote."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except OSError as error:
        raise DrawnError(f"{path}: cannot be read ({error.strerror or error})") from None
    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3:
            raise DrawnError(f"{path}:{number}: a row is frequency, real and imaginary part, "
                             f"got {line.strip()!r}")
        rows.append([_number(word, "a value", f"{path}:{number}") for word in words])
    if len(rows) < 3:
        raise DrawnError(f"{path}: {len(rows)} rows, too few for a null")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DrawnError(f"{path}: the frequencies do not rise")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def null(f_hz, z):
    """The null as the zin bench finds it: a parabola in abs(Z)^2 through the least grid
    point and its neighbours, and the real part of Z between the two grid points about it."""
    power = np.abs(z) ** 2
    k = int(np.argmin(power))
    if k in (0, len(f_hz) - 1):
        raise DrawnError(f"the least impedance lies at an end of the sweep "
                         f"({f_hz[k] / 1e9:.4g} GHz)")
    low, middle, high = power[k - 1:k + 2]
    bend = low - 2 * middle + high
    if not bend > 0:
        raise DrawnError(f"the least impedance at {f_hz[k] / 1e9:.4g} GHz has no parabola")
    shift = 0.5 * (low - high) / bend
    step = f_hz[k + 1] - f_hz[k]
    near = k + math.floor(shift)
    part = shift - math.floor(shift)
    r_ohm = z[near].real + part * (z[near + 1].real - z[near].real)
    return float(f_hz[k] + shift * step), float(r_ohm)


# RUNS

def run_corner(folder, corner, found, setting):
    """One ngspice .ac run of the drawn notch at a corner, in a folder of its own."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = kit_models() / ".spiceinit"
    if not spiceinit.is_file():
        raise DrawnError(f"{spiceinit}: the kit's .spiceinit is missing")
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck(corner, found, setting), encoding="utf-8")
    (folder / DATA).unlink(missing_ok=True)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=RUN_TIMEOUT_S, env=environment)
    except subprocess.TimeoutExpired:
        raise DrawnError(f"{folder}: ngspice did not finish within {RUN_TIMEOUT_S} s") from None
    output = done.stdout + done.stderr
    (folder / "run.out").write_text(output, encoding="utf-8")
    if done.returncode != 0:
        raise DrawnError(f"{folder}: ngspice exited with {done.returncode}: {_tail(output)}")
    return measurement(folder, output)


def measurement(folder, output):
    where = Path(folder) / "run.out"
    current = read_current(output, where)
    f_hz, r_ohm = null(*read_sweep(Path(folder) / DATA))
    return Measured(f_hz, r_ohm, current)


def measure(folder, corners, found, setting, jobs=1):
    """The drawn null at every corner, by corner name."""
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        runs = {corner.name: pool.submit(run_corner, folder / corner.name, corner, found, setting)
                for corner in corners}
        return {name: run.result() for name, run in runs.items()}
