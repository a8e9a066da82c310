import json
import math
import tomllib
import zipfile
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

KIT = "ihp-sg13g2"
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
VOLTAGE_SPAN = (0.0, 1.32)
LENGTH_SPAN = (0.13, 2.0)
GRID_POINTS_MAX = 400  # on any one axis
TABLE_FORMAT = 2

# Values that the model gives at each point, read from the gate-driven copy of a set
PARAMETERS = ("ids", "sid", "sig", "cigid")
BIAS_PARAMETERS = ("vgs", "vds", "vsb")
STORED = ("id", "gm", "gmb", "gds", "sid", "sig", "cigid", "rg")
TERMINALS = "gdsb"
SOURCE = TERMINALS.index("s")
CAPACITANCES = tuple(f"c{row}{column}" for row in TERMINALS for column in TERMINALS)
# Quantities that span decades along Vgs are interpolated on their logarithm
LOGARITHMIC = ("id", "gm", "gmb", "sid", "sig")
# PSP103 gives its induced gate noise sig at 1 kHz, although its label says 1 Hz, and the
# tables keep it so. Below the roll-off of the model's noise network it rises as f squared.
SIG_FREQUENCY_HZ = 1e3

TEMPLATE = Path(__file__).resolve().parent / "templates" / "tables.sp.j2"


class TableError(Exception):
    """A sweep file, raw file or table that cannot be read, or a lookup outside the table."""


# SWEEP FILE

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float


@dataclass(frozen=True)
class Sweep:
    path: str
    models: tuple
    frequency_hz: float
    w_um: float
    ng: int
    rfmode: int
    l_um: tuple
    vsb: tuple
    vds: tuple
    vgs: tuple
    corners: dict

    def corner(self, name):
        if name not in self.corners:
            raise TableError(f"{self.path}: corner {name!r} is not swept "
                             f"(swept: {', '.join(self.corners)})")
        return self.corners[name]


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _grid(path, name, value, span):
    """Points of one axis, from a list or from {start, stop, step}."""
    where = f"{path}: grid.{name}"
    if isinstance(value, dict):
        if set(value) != {"start", "stop", "step"} or not all(map(_number, value.values())):
            raise TableError(f"{where}: a range needs numbers start, stop and step")
        start, stop, step = value["start"], value["stop"], value["step"]
        if step <= 0 or stop <= start:
            raise TableError(f"{where}: a range needs stop > start and step > 0")
        count = math.floor((stop - start) / step + 1e-9)
        if count + 2 > GRID_POINTS_MAX:
            raise TableError(f"{where}: more than {GRID_POINTS_MAX} points")
        points = [round(start + k * step, 9) for k in range(count + 1)]
        if stop - points[-1] > 1e-9:
            points.append(stop)
    elif isinstance(value, list):
        if not value or not all(map(_number, value)):
            raise TableError(f"{where}: must be a list of numbers")
        points = [float(point) for point in value]
    else:
        raise TableError(f"{where}: must be a list or a range")
    if any(b <= a for a, b in zip(points, points[1:])):
        raise TableError(f"{where}: points must rise")
    if points[0] < span[0] - 1e-12 or points[-1] > span[1] + 1e-12:
        raise TableError(f"{where}: points must lie in {span[0]:g} to {span[1]:g}")
    return tuple(float(point) for point in points)


def load_toml(path, error_class):
    """A TOML file as a dict; a file that cannot be read or parsed raises error_class."""
    try:
        return tomllib.loads(Path(path).read_text(encoding="utf-8"))
    except OSError as error:
        raise error_class(f"{path}: cannot be read ({error.strerror or error})") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise error_class(f"{path}: not valid TOML ({error})") from None


def read_sweep(path):
    path = Path(path)
    document = load_toml(path, TableError)

    known = {"kit", "models", "frequency_hz", "form", "grid", "corner"}
    unknown = sorted(set(document) - known)
    if unknown:
        raise TableError(f"{path}: {unknown[0]}: unknown key")
    missing = sorted(known - set(document))
    if missing:
        raise TableError(f"{path}: {missing[0]}: missing")
    if document["kit"] != KIT:
        raise TableError(f"{path}: kit: must be {KIT!r}, got {document['kit']!r}")

    models = document["models"]
    if (not isinstance(models, list) or not models or len(set(models)) != len(models)
            or any(model not in MODELS for model in models)):
        raise TableError(f"{path}: models: must be a list of {', '.join(MODELS)}")
    frequency = document["frequency_hz"]
    if not _number(frequency) or frequency <= 0:
        raise TableError(f"{path}: frequency_hz: must be a number greater than 0")

    form = document["form"]
    if not isinstance(form, dict) or set(form) != {"w_um", "ng", "rfmode"}:
        raise TableError(f"{path}: form: must hold exactly w_um, ng and rfmode")
    if not _number(form["w_um"]) or form["w_um"] <= 0:
        raise TableError(f"{path}: form.w_um: must be a number greater than 0")
    if not isinstance(form["ng"], int) or isinstance(form["ng"], bool) or form["ng"] < 1:
        raise TableError(f"{path}: form.ng: must be a positive integer")
    if form["rfmode"] not in (0, 1) or isinstance(form["rfmode"], bool):
        raise TableError(f"{path}: form.rfmode: must be 0 or 1")

    grid = document["grid"]
    if not isinstance(grid, dict) or set(grid) != {"l_um", "vsb", "vds", "vgs"}:
        raise TableError(f"{path}: grid: must hold exactly l_um, vsb, vds and vgs")
    axes = {"l_um": _grid(path, "l_um", grid["l_um"], LENGTH_SPAN)}
    for name in ("vsb", "vds", "vgs"):
        axes[name] = _grid(path, name, grid[name], VOLTAGE_SPAN)

    corners = {}
    entries = document["corner"]
    if not isinstance(entries, list) or not entries:
        raise TableError(f"{path}: corner: must be a list of tables")
    for entry in entries:
        if not isinstance(entry, dict) or set(entry) != {"name", "process", "temp"}:
            raise TableError(f"{path}: corner: each must hold exactly name, process and temp")
        name, process, temp = entry["name"], entry["process"], entry["temp"]
        if not isinstance(name, str) or not name.isidentifier() or name in corners:
            raise TableError(f"{path}: corner.name: {name!r} must be a new plain name")
        if process not in PROCESSES:
            raise TableError(f"{path}: corner {name}: process must be one of {', '.join(PROCESSES)}")
        if not _number(temp) or not -55 <= temp <= 150:
            raise TableError(f"{path}: corner {name}: temp must be a number from -55 to 150")
        corners[name] = Corner(name, process, float(temp))

    return Sweep(str(path), tuple(models), float(frequency), float(form["w_um"]), form["ng"],
                 form["rfmode"], corners=corners, **axes)


# DECK

def _volts(value):
    return f"{value:.9g}" if value else "0"


def sweep_sets(sweep):
    """One set a model, length and Vsb, in the order of the table's axes."""
    sets = []
    for model in sweep.models:
        mirror = "p" if model.endswith("pmos") else "n"
        for l_um in sweep.l_um:
            for index_vsb, _ in enumerate(sweep.vsb):
                bias = {"g": f"g{mirror}", "d": f"d{mirror}", "s": "0", "b": f"b{mirror}{index_vsb}"}
                sets.append({"index": len(sets), "model": model, "l_um": l_um,
                             "l": f"{l_um:g}u", "bias": bias,
                             "proves_bias": l_um == sweep.l_um[0]})
    return sets


def render_deck(sweep, corner_name, raw_name):
    corner = sweep.corner(corner_name)
    environment = jinja2.Environment(undefined=jinja2.StrictUndefined, trim_blocks=True,
                                     lstrip_blocks=True, keep_trailing_newline=True)
    template = environment.from_string(TEMPLATE.read_text(encoding="utf-8"))
    return template.render(
        models=sweep.models, corner=corner, sets=sweep_sets(sweep),
        form={"w": f"{sweep.w_um:g}u", "ng": sweep.ng, "rfmode": sweep.rfmode},
        vsb_values=[_volts(v) for v in sweep.vsb], vds_values=[_volts(v) for v in sweep.vds],
        vgs_values=[_volts(v) for v in sweep.vgs], parameters=PARAMETERS,
        bias_parameters=BIAS_PARAMETERS,
        frequency=f"{sweep.frequency_hz:g}", raw=raw_name)


# RAW FILE

def read_raw(path):
    """Plots of a binary ngspice raw file, as (names, values) pairs."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise TableError(f"{path}: cannot be read ({error.strerror or error})") from None
    plots = []
    position = 0
    while position < len(data):
        where = f"{path}: plot {len(plots) + 1}"
        header = {}
        names = []
        line, position = _line(data, position, where)
        if not line.startswith("Title:"):
            raise TableError(f"{where}: does not begin with a title")
        while True:
            line, position = _line(data, position, where)
            key, _, value = line.partition(":")
            if key == "Binary":
                break
            if key == "Values":
                raise TableError(f"{where}: is ASCII, and the sweep writes binary")
            if key == "Variables":
                for index in range(_count(header, "No. Variables", where)):
                    line, position = _line(data, position, where)
                    fields = line.split()
                    if len(fields) < 2 or fields[0] != str(index):
                        raise TableError(f"{where}: garbled variable line {line!r}")
                    names.append(fields[1])
                continue
            header[key] = value.strip()
        count = _count(header, "No. Variables", where)
        points = _count(header, "No. Points", where)
        if len(names) != count:
            raise TableError(f"{where}: {len(names)} names for {count} variables")
        width = 2 if "complex" in header.get("Flags", "") else 1
        size = count * points * width * 8
        if position + size > len(data):
            raise TableError(f"{where}: data is cut off")
        values = np.frombuffer(data, "<f8", count * points * width, position)
        values = values.reshape(points, count, width)
        plots.append((names, values[..., 0] + 1j * values[..., 1] if width == 2 else values[..., 0]))
        position += size
    return plots


def _line(data, position, where):
    end = data.find(b"\n", position)
    if end < 0:
        raise TableError(f"{where}: header is cut off")
    return data[position:end].decode("ascii", "replace"), end + 1


def _count(header, key, where):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise TableError(f"{where}: no readable '{key}'") from None


# PACKING

def check_log(path):
    """Refuse a sweep whose ngspice log reports an error or a failed step."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise TableError(f"{path}: cannot be read ({error.strerror or error})") from None
    if "Simulation executed from .control section" not in text:
        raise TableError(f"{path}: ngspice did not finish the control section")
    for number, line in enumerate(text.splitlines(), 1):
        lowered = line.lower()
        if "error" in lowered or "fail" in lowered or "abort" in lowered:
            raise TableError(f"{path}:{number}: {line.strip()}")


def pack(sweep, corner_name, raw_path):
    """Metadata, axes and arrays of one corner's table from the raw file of its sweep.

    The raw file holds the gate resistances in its first plot and then one plot a point,
    Vds outer and Vgs inner.
    """
    corner = sweep.corner(corner_name)
    plots = read_raw(raw_path)
    shape = (len(sweep.l_um), len(sweep.vsb), len(sweep.vds), len(sweep.vgs))
    expected = 1 + shape[2] * shape[3]
    if len(plots) != expected:
        raise TableError(f"{raw_path}: {len(plots)} plots where the sweep writes {expected}")
    gate_names, gate_values = plots[0]
    gate = {name: value for name, value in zip(gate_names, gate_values[0].real)}
    plots = plots[1:]
    names = plots[0][0]
    for index, (other, values) in enumerate(plots):
        if other != names or values.shape != (1, len(names)):
            raise TableError(f"{raw_path}: point {index + 1} differs from the first")
    columns = {name: position for position, name in enumerate(names)}
    rows = np.stack([values[0] for _, values in plots])

    def vector(name):
        # ngspice labels some saved parameters as i(...) or v(...)
        for label in (name, f"i({name})", f"v({name})"):
            if label in columns:
                return rows[:, columns[label]].reshape(shape[2], shape[3])
        raise TableError(f"{raw_path}: no vector {name}")

    omega = 2 * math.pi * sweep.frequency_hz
    arrays = {model: {name: np.empty(shape) for name in STORED + CAPACITANCES}
              for model in sweep.models}
    for item in sweep_sets(sweep):
        model, index = item["model"], item["index"]
        where = (sweep.l_um.index(item["l_um"]), index % shape[1])
        device = f"@n.x{index}g.n{model}"
        if item["proves_bias"]:
            _check_bias(raw_path, vector, device, sweep, where[1])

        admittance = np.zeros((4, 4) + shape[2:], dtype=complex)
        for column, excited in enumerate(TERMINALS):
            for line, terminal in enumerate(TERMINALS):
                if SOURCE not in (line, column):
                    # The probe's current flows from the device terminal into the probe
                    admittance[line, column] = -vector(f"i(v{terminal}{index}{excited})")
        # Equal steps on every terminal draw no current, and the four currents sum to zero
        admittance[:, SOURCE] = -admittance.sum(axis=1)
        admittance[SOURCE, :] = -admittance.sum(axis=0)
        for line, row_name in enumerate(TERMINALS):
            for column, column_name in enumerate(TERMINALS):
                sign = 1.0 if line == column else -1.0
                arrays[model][f"c{row_name}{column_name}"][where] = (
                    sign * admittance[line, column].imag / omega)

        # The conductances are those of the AC run, which linearises at the same point
        drain, gate_row, bulk = (TERMINALS.index(name) for name in "dgb")
        arrays[model]["gm"][where] = admittance[drain, gate_row].real
        arrays[model]["gds"][where] = admittance[drain, drain].real
        arrays[model]["gmb"][where] = admittance[drain, bulk].real
        arrays[model]["id"][where] = np.abs(vector(f"{device}[ids]").real)
        arrays[model]["sid"][where] = vector(f"{device}[sid]").real
        arrays[model]["sig"][where] = vector(f"{device}[sig]").real
        arrays[model]["cigid"][where] = vector(f"{device}[cigid]").real
        if f"rg_{index}" not in gate:
            raise TableError(f"{raw_path}: the first plot has no rg_{index}")
        arrays[model]["rg"][where] = gate[f"rg_{index}"]

    for model in sweep.models:
        for name, array in arrays[model].items():
            if not np.all(np.isfinite(array)):
                raise TableError(f"{raw_path}: {model} {name} holds values that are not finite")
        _check_gate_noise(raw_path, model, arrays[model])

    meta = {"format": TABLE_FORMAT, "kit": KIT, "corner": corner.name, "process": corner.process,
            "temp": corner.temp, "models": list(sweep.models), "w_um": sweep.w_um,
            "ng": sweep.ng, "rfmode": sweep.rfmode, "frequency_hz": sweep.frequency_hz,
            "generator": f"hootir tables-pack from {sweep.path}, corner {corner.name}"}
    axes = {name: np.array(getattr(sweep, name)) for name in ("l_um", "vsb", "vds", "vgs")}
    return meta, axes, arrays


def _check_bias(raw_path, vector, device, sweep, index_vsb):
    # A failed analysis would leave no plot of its own, so a few sets prove every point's bias
    wanted = {"vgs": np.array(sweep.vgs)[None, :], "vds": np.array(sweep.vds)[:, None],
              "vsb": sweep.vsb[index_vsb]}
    for name, value in wanted.items():
        found = vector(f"{device}[{name}]").real
        error = np.abs(np.abs(found) - value)
        if np.any(error > 1e-6):
            index_vds, index_vgs = np.unravel_index(int(np.argmax(error)), error.shape)
            raise TableError(f"{raw_path}: {device} at vds={sweep.vds[index_vds]:g} "
                             f"vgs={sweep.vgs[index_vgs]:g}: {name} is "
                             f"{found[index_vds, index_vgs]:.6g} V, not as swept")


def _check_gate_noise(path, model, values):
    if np.any(values["sig"] < 0):
        raise TableError(f"{path}: {model} sig is negative")
    if np.any((values["cigid"] < 0) | (values["cigid"] > 1)):
        raise TableError(f"{path}: {model} cigid lies outside 0 to 1")


def gate_noise(point, f_hz):
    """Induced gate noise of a point at f_hz, A^2/Hz, from its sig at SIG_FREQUENCY_HZ."""
    return point["sig"] * (f_hz / SIG_FREQUENCY_HZ) ** 2


def write_table(path, meta, axes, arrays):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    contents = {"meta": np.array(json.dumps(meta, sort_keys=True))}
    contents.update({f"axis.{name}": value for name, value in axes.items()})
    for model, quantities in arrays.items():
        contents.update({f"{model}.{name}": value for name, value in quantities.items()})
    partial = path.with_name(path.name + ".partial.npz")
    np.savez_compressed(partial, **contents)
    partial.replace(path)


# LOOKUP

def _locate(axis, value, name, logarithmic=False):
    """Indices and weight for linear interpolation on one axis."""
    low, high = axis[0], axis[-1]
    if not (math.isfinite(value) and low - 1e-9 <= value <= high + 1e-9):
        raise TableError(f"{name} = {value:g} lies outside the swept {low:g} to {high:g}")
    if len(axis) == 1:
        return 0, 0, 0.0
    value = min(max(value, low), high)
    upper = int(np.searchsorted(axis, value, side="right"))
    upper = min(max(upper, 1), len(axis) - 1)
    lower = upper - 1
    if logarithmic:
        weight = math.log(value / axis[lower]) / math.log(axis[upper] / axis[lower])
    else:
        weight = (value - axis[lower]) / (axis[upper] - axis[lower])
    return lower, upper, weight


class CornerTable:
    """The table of one corner, for both models."""

    def __init__(self, path):
        self.path = Path(path)
        try:
            with np.load(self.path, allow_pickle=False) as contents:
                data = {name: contents[name] for name in contents.files}
        except FileNotFoundError:
            raise TableError(f"{self.path}: no such table (build it with make tables)") from None
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{self.path}: not a readable table ({error})") from None

        try:
            self.meta = json.loads(str(data["meta"]))
            self.axes = {name: np.asarray(data[f"axis.{name}"], dtype=float)
                         for name in ("l_um", "vsb", "vds", "vgs")}
        except (KeyError, ValueError) as error:
            raise TableError(f"{self.path}: not a readable table (no {error})") from None
        if self.meta.get("format") != TABLE_FORMAT:
            raise TableError(f"{self.path}: table format {self.meta.get('format')!r}, "
                             f"this hootir reads {TABLE_FORMAT}")
        if self.meta.get("kit") != KIT:
            raise TableError(f"{self.path}: kit must be {KIT!r}, got {self.meta.get('kit')!r}")
        shape = tuple(len(self.axes[name]) for name in ("l_um", "vsb", "vds", "vgs"))
        self.models = tuple(self.meta.get("models", ()))
        self.data = {}
        for model in self.models:
            self.data[model] = {}
            for name in STORED + CAPACITANCES:
                key = f"{model}.{name}"
                if key not in data or data[key].shape != shape:
                    raise TableError(f"{self.path}: {key} is missing or not of shape {shape}")
                if not np.all(np.isfinite(data[key])):
                    raise TableError(f"{self.path}: {key} holds values that are not finite")
                self.data[model][name] = data[key]
            _check_gate_noise(self.path, model, self.data[model])
        if not self.models:
            raise TableError(f"{self.path}: the table names no model")
        self.corner = self.meta.get("corner")
        width = self.meta.get("w_um")
        if not (_number(width) and width > 0):
            raise TableError(f"{self.path}: w_um must be a number greater than 0, got {width!r}")
        self.w_um = float(width)
        self._grid_curves = {}

    def _neighbours(self, model, l_um, vds, vsb):
        """Grid curves around one length, Vsb and Vds, with their interpolation weights."""
        if model not in self.data:
            raise TableError(f"{self.path}: no model {model!r} (has {', '.join(self.models)})")
        located = [_locate(self.axes["l_um"], l_um, "l_um", logarithmic=True),
                   _locate(self.axes["vsb"], vsb, "vsb"),
                   _locate(self.axes["vds"], vds, "vds")]
        neighbours = []
        for bits in range(8):
            weight = 1.0
            index = []
            for axis, (lower, upper, fraction) in enumerate(located):
                weight *= fraction if bits >> axis & 1 else 1.0 - fraction
                index.append(upper if bits >> axis & 1 else lower)
            if weight > 0:
                neighbours.append((weight, self._grid_curve(model, tuple(index))))
        return neighbours

    def _grid_curve(self, model, index):
        # Kept, so that each grid curve builds its interpolant once
        key = (model, index)
        if key not in self._grid_curves:
            values = {name: array[index] for name, array in self.data[model].items()}
            l_um, vsb, vds = (float(self.axes[name][k])
                              for name, k in zip(("l_um", "vsb", "vds"), index))
            self._grid_curves[key] = Curve(self, model, l_um, vds, vsb, values)
        return self._grid_curves[key]

    def curve(self, model, l_um, vds, vsb):
        """Every quantity against Vgs at one length, Vds and Vsb."""
        neighbours = self._neighbours(model, l_um, vds, vsb)
        values = {name: _mix([curve.values[name] for _, curve in neighbours],
                             [weight for weight, _ in neighbours], name)
                  for name in STORED + CAPACITANCES}
        return Curve(self, model, l_um, vds, vsb, values)

    def point(self, model, l_um, vds, vsb, vgs=None, gm_id=None, id_w=None, w_um=None):
        """One operating point, indexed by Vgs, gm/ID (1/V) or current density (A/um).

        Off the grid, each neighbouring grid curve is read at the same index and the results
        are interpolated, so a point at a given gm/ID keeps that gm/ID exactly.
        """
        given = [name for name, value in (("vgs", vgs), ("gm_id", gm_id), ("id_w", id_w))
                 if value is not None]
        if len(given) != 1:
            raise TableError("give exactly one of vgs, gm_id and id_w")
        scale = (self.w_um if w_um is None else w_um) / self.w_um
        if not (isinstance(scale, float) and math.isfinite(scale) and scale > 0):
            raise TableError(f"w_um must be a number greater than 0, got {w_um!r}")

        neighbours = self._neighbours(model, l_um, vds, vsb)
        weights = [weight for weight, _ in neighbours]
        readings = [curve.reading(vgs=vgs, gm_id=gm_id, id_w=id_w) for _, curve in neighbours]
        point = {"model": model, "corner": self.corner, "l_um": l_um, "vds": vds, "vsb": vsb,
                 "w_um": self.w_um * scale}
        point["vgs"] = _mix([reading["vgs"] for reading in readings], weights, "vgs")
        for name in STORED + CAPACITANCES:
            value = _mix([reading[name] for reading in readings], weights, name)
            # Wider means more fingers in parallel at the table's finger width
            if name == "rg":
                point[name] = value / scale
            elif name == "cigid":
                point[name] = value
            else:
                point[name] = value * scale
        point["gm_id"] = point["gm"] / point["id"] if point["id"] > 0 else math.nan
        point["id_w"] = point["id"] / point["w_um"]
        point["ft"] = point["gm"] / (2 * math.pi * point["cgg"])
        return point


def _within(value, low, high):
    """low <= value <= high, with the last digit of a float forgiven."""
    slack = 1e-12 * max(abs(low), abs(high))
    return low - slack <= value <= high + slack


def _mix(values, weights, name):
    """Weighted mean, taken on the logarithm for quantities that span decades."""
    if len(values) == 1:
        return values[0]
    if name in LOGARITHMIC and all(np.all(np.asarray(value) > 0) for value in values):
        return np.exp(sum(weight * np.log(value) for weight, value in zip(weights, values)))
    return sum(weight * np.asarray(value) for weight, value in zip(weights, values))


class Curve:
    """Quantities of the table's device against Vgs at one length, Vds and Vsb."""

    def __init__(self, table, model, l_um, vds, vsb, values):
        self.table, self.model = table, model
        self.l_um, self.vds, self.vsb = l_um, vds, vsb
        self.vgs = table.axes["vgs"]
        self.values = values
        self._spline = None

    def _all(self, vgs):
        """Every quantity at one Vgs, from one PCHIP interpolant over all of them."""
        if self._spline is None:
            self._names = STORED + CAPACITANCES
            self._logarithmic = np.array([name in LOGARITHMIC and bool(np.all(self.values[name] > 0))
                                          for name in self._names])
            columns = [np.log(self.values[name]) if log else self.values[name]
                       for name, log in zip(self._names, self._logarithmic)]
            self._spline = PchipInterpolator(self.vgs, np.column_stack(columns), axis=0)
        values = self._spline(vgs)
        values[self._logarithmic] = np.exp(values[self._logarithmic])
        return dict(zip(self._names, values.tolist()))

    def _interpolator(self, name):
        return lambda v: self._all(v)[name]

    def gm_id(self):
        """gm/ID on the Vgs grid."""
        current = self.values["id"]
        if np.any(current <= 0):
            raise TableError(f"{self._where()}: the drain current is not positive everywhere, "
                             "so gm/ID is not defined")
        return self.values["gm"] / current

    def ft(self):
        """fT on the Vgs grid, from the total gate capacitance."""
        total = self.values["cgg"]
        if np.any(total <= 0):
            raise TableError(f"{self._where()}: the gate capacitance is not positive everywhere")
        return self.values["gm"] / (2 * math.pi * total)

    def reading(self, vgs=None, gm_id=None, id_w=None):
        """Unscaled quantities at one Vgs, gm/ID or current density."""
        if gm_id is not None:
            vgs = self._solve_gm_id(gm_id)
        elif id_w is not None:
            vgs = self._solve_id_w(id_w)
        else:
            _locate(self.vgs, vgs, "vgs")
        reading = self._all(vgs)
        reading["vgs"] = float(vgs)
        return reading

    def peak_ft(self):
        """Vgs and fT of the greatest fT on the Vgs grid."""
        ft = self.ft()
        top = int(np.argmax(ft))
        return float(self.vgs[top]), float(ft[top])

    def _where(self):
        return (f"{self.table.path}: {self.model} l_um={self.l_um:g} "
                f"vds={self.vds:g} vsb={self.vsb:g}")

    def _solve_gm_id(self, target):
        ratio = self.gm_id()
        # Above the weak-inversion peak gm/ID falls with Vgs, and only that branch is used
        top = int(np.argmax(ratio))
        falling = np.diff(ratio[top:]) < 0
        end = top + (len(falling) if falling.all() else int(np.argmin(falling)))
        if end == top:
            raise TableError(f"{self._where()}: gm/ID does not fall above its peak")
        if not _within(target, ratio[end], ratio[top]):
            raise TableError(f"{self._where()}: gm/ID = {target:g} lies outside "
                             f"{ratio[end]:.4g} to {ratio[top]:.4g}")
        return self._solve(lambda v: self._interpolator("gm")(v) / self._interpolator("id")(v),
                           ratio, target, top, end)

    def _solve_id_w(self, target):
        density = self.values["id"] / self.table.w_um
        if np.any(np.diff(density) <= 0):
            raise TableError(f"{self._where()}: the drain current does not rise steadily with Vgs")
        if not _within(target, density[0], density[-1]):
            raise TableError(f"{self._where()}: id_w = {target:g} A/um lies outside "
                             f"{density[0]:.4g} to {density[-1]:.4g}")
        return self._solve(lambda v: self._interpolator("id")(v) / self.table.w_um,
                           density, target, 0, len(density) - 1)

    def _solve(self, function, grid_values, target, start, end):
        # The bracket is the grid step that holds the target; Brent's method ends within 60 steps
        for k in range(start, end):
            low, high = grid_values[k], grid_values[k + 1]
            if _within(target, low, low):
                return float(self.vgs[k])
            if _within(target, high, high):
                return float(self.vgs[k + 1])
            if min(low, high) < target < max(low, high):
                return brentq(lambda v: function(v) - target, self.vgs[k], self.vgs[k + 1],
                              xtol=1e-9, maxiter=60)
        raise TableError(f"{self._where()}: no grid step holds {target:g}")


class Tables:
    """The tables of a folder, one file a corner (CORNER.npz)."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self._corners = {}

    def corner(self, name):
        if name not in self._corners:
            path = self.folder / f"{name}.npz"
            if not path.exists():
                present = sorted(item.stem for item in self.folder.glob("*.npz"))
                raise TableError(f"{self.folder}: no table of corner {name!r} "
                                 f"(present: {', '.join(present) or 'none'})")
            table = CornerTable(path)
            if table.corner != name:
                raise TableError(f"{path}: holds corner {table.corner!r}, not {name!r}")
            self._corners[name] = table
        return self._corners[name]

    def point(self, corner, model, l_um, vds, vsb, **index):
        return self.corner(corner).point(model, l_um, vds, vsb, **index)
