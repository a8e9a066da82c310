import hashlib
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT_ITF = Path("ihp-sg13g2") / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"

TECHNOLOGY_LINE = re.compile(r"^TECHNOLOGY\s*=\s*(\S+)$")
# Fields read or known to leave a planar stack as it is; any other, such as a
# conformal dielectric's side-wall thickness, is an error
KNOWN_FIELDS = {"DIELECTRIC": {"THICKNESS", "ER"},
                "CONDUCTOR": {"THICKNESS", "WMIN", "SMIN", "RPSQ", "LAYER_TYPE"},
                "VIA": {"FROM", "TO", "AREA", "RPV"}}
LAYER_LINE = re.compile(r"^(DIELECTRIC|CONDUCTOR|VIA)\s+(\S+)\s*\{([^{}]*)\}$")
FIELD = re.compile(r"^([A-Z_]+)=(\S+)$")


class StackError(Exception):
    """An ITF file that cannot be read, or a layer that its stack does not hold."""


@dataclass(frozen=True)
class Dielectric:
    name: str
    bottom_um: float
    top_um: float
    permittivity: float


@dataclass(frozen=True)
class Conductor:
    name: str
    bottom_um: float
    top_um: float
    rpsq: float = None  # sheet resistance in ohm per square, where the file gives one

    @property
    def thickness_um(self):
        return self.top_um - self.bottom_um


@dataclass(frozen=True)
class Stack:
    """The dielectric stack of an ITF file, heights from the substrate upward.

    The format lists layers from the top down. Dielectrics stack on one another
    from the substrate, and a conductor stands on the dielectric listed below it.
    """
    technology: str
    source: str
    digest: str  # sha256 of the file
    dielectrics: tuple  # bottom to top
    conductors: tuple

    def conductor(self, name):
        for conductor in self.conductors:
            if conductor.name == name:
                return conductor
        held = ", ".join(conductor.name for conductor in self.conductors)
        raise StackError(f"{self.source}: the stack holds no conductor {name!r} (it holds {held})")

    def permittivity_between(self, low_um, high_um):
        """Series average of the permittivity from low_um to high_um, as a plate sees it."""
        if not 0 <= low_um < high_um <= self.dielectrics[-1].top_um:
            raise StackError(f"{self.source}: {low_um:g} to {high_um:g} um is not inside the "
                             f"stack (0 to {self.dielectrics[-1].top_um:g} um)")
        resistance = 0.0
        for layer in self.dielectrics:
            share = min(layer.top_um, high_um) - max(layer.bottom_um, low_um)
            if share > 0:
                resistance += share / layer.permittivity
        return (high_um - low_um) / resistance

    def layers_above(self, height_um):
        """(bottom, top, permittivity) of the stack above height_um, neighbours of equal
        permittivity joined; the last one reaches to infinity."""
        if height_um < 0:
            raise StackError(f"{self.source}: {height_um:g} um lies below the substrate")
        layers = []
        for layer in self.dielectrics:
            if layer.top_um <= height_um:
                continue
            bottom = max(layer.bottom_um, height_um)
            if layers and layers[-1][2] == layer.permittivity:
                layers[-1] = (layers[-1][0], layer.top_um, layer.permittivity)
            else:
                layers.append((bottom, layer.top_um, layer.permittivity))
        if not layers:
            raise StackError(f"{self.source}: nothing lies above {height_um:g} um")
        layers[-1] = (layers[-1][0], math.inf, layers[-1][2])
        return layers


def kit_itf(pdk_root=None):
    """Path of the kit's typical ITF file under PDK_ROOT."""
    root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / KIT_ITF


def _fields(text, where):
    fields = {}
    for word in text.split():
        match = FIELD.match(word)
        if not match:
            raise StackError(f"{where}: cannot read {word!r}")
        if match.group(1) in fields:
            raise StackError(f"{where}: {match.group(1)} is given twice")
        fields[match.group(1)] = match.group(2)
    return fields


def _number(fields, key, where):
    if key not in fields:
        raise StackError(f"{where}: no {key}")
    try:
        value = float(fields[key])
    except ValueError:
        raise StackError(f"{where}: {key}={fields[key]} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise StackError(f"{where}: {key}={fields[key]} is not a positive number")
    return value


def parse_itf(text, source="itf", digest=None):
    """The Stack of an ITF text. Every line that is not blank, a comment ($) or a
    TECHNOLOGY, DIELECTRIC, CONDUCTOR or VIA line is an error. digest defaults to the
    sha256 of the text."""
    technology = None
    listed = []  # top down
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("$"):
            continue
        where = f"{source}:{number}"
        match = TECHNOLOGY_LINE.match(stripped)
        if match:
            if technology is not None:
                raise StackError(f"{where}: a second TECHNOLOGY line")
            technology = match.group(1)
            continue
        match = LAYER_LINE.match(stripped)
        if not match:
            raise StackError(f"{where}: cannot read {stripped!r}")
        kind, name, body = match.groups()
        fields = _fields(body, where)
        unknown = sorted(set(fields) - KNOWN_FIELDS[kind])
        if unknown:
            raise StackError(f"{where}: {kind} {name} has fields that this reader does not "
                             f"take: {', '.join(unknown)}")
        if kind == "DIELECTRIC":
            listed.append((kind, name, _number(fields, "THICKNESS", where),
                           _number(fields, "ER", where)))
        elif kind == "CONDUCTOR":
            sheet = _number(fields, "RPSQ", where) if "RPSQ" in fields else None
            listed.append((kind, name, _number(fields, "THICKNESS", where), sheet))
    if technology is None:
        raise StackError(f"{source}: no TECHNOLOGY line")
    if not any(kind == "DIELECTRIC" for kind, *_ in listed):
        raise StackError(f"{source}: no DIELECTRIC lines")
    if listed[-1][0] != "DIELECTRIC":
        raise StackError(f"{source}: the lowest layer {listed[-1][1]} is not a dielectric")

    dielectrics, conductors = [], []
    height = 0.0
    for kind, name, thickness, value in reversed(listed):
        if kind == "DIELECTRIC":
            # Rounded, so that a conductor's top and the dielectric boundary at the
            # same height compare equal
            top = round(height + thickness, 9)
            dielectrics.append(Dielectric(name, height, top, value))
            height = top
        else:
            if any(conductor.name == name for conductor in conductors):
                raise StackError(f"{source}: conductor {name} is listed twice")
            conductors.append(Conductor(name, height, round(height + thickness, 9), value))
    for conductor in conductors:
        if conductor.top_um > height:
            raise StackError(f"{source}: conductor {conductor.name} reaches above the stack")
    digest = digest or hashlib.sha256(text.encode("utf-8")).hexdigest()
    return Stack(technology, source, digest, tuple(dielectrics), tuple(conductors))


def read_itf(path):
    """The Stack of an ITF file, with the sha256 of the file's bytes."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise StackError(f"cannot read the ITF file {path}: {error.strerror}") from None
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError:
        raise StackError(f"{path}: not a text file") from None
    return parse_itf(text, str(path), hashlib.sha256(data).hexdigest())
