import math
import re
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
WIDTH_TOLERANCE = 0.01  # relative, as LVS allows
ANONYMOUS = "~"

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*",
                    re.IGNORECASE)
IGNORED_COMMANDS = (".end", ".global", ".param", ".option", ".options", ".include", ".lib")


class FormError(Exception):
    """A netlist line that cannot be parsed."""


@dataclass
class Device:
    name: str
    nets: tuple
    model: str
    parameters: dict
    line: int

    def value(self, key, default):
        return self.parameters.get(key, default)


@dataclass
class Netlist:
    path: str
    cell: str
    ports: tuple
    devices: list = field(default_factory=list)

    def transistors(self):
        return [device for device in self.devices if is_transistor(device)]


@dataclass(frozen=True)
class Difference:
    kind: str  # ports, model, rfmode, missing, extra, split, merged, count, ng, width, m
    message: str

    def __str__(self):
        return self.message


# PARSING

def parse_number(text):
    """Value of a SPICE number such as 6.25u or 1.1875p; None if it is none.

    As in SPICE, letters after the scale are a unit and ignored (10pF).
    """
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def is_transistor(device):
    return len(device.nets) == 4 and device.model.endswith(("nmos", "pmos"))


def _statements(text, path):
    """Logical lines with the number of their first line, comments taken off."""
    statements = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise FormError(f"{path}:{number}: continuation line with nothing to continue")
            statements[-1][1] += " " + line[1:]
            continue
        statements.append([number, line])
    return statements


def _element(words, number, path):
    name = words[0]
    positional = []
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            value = parse_number(text)
            if not key or value is None:
                raise FormError(f"{path}:{number}: {name}: parameter {word!r} is not key=number")
            parameters[key.lower()] = value
        elif parameters:
            raise FormError(f"{path}:{number}: {name}: {word!r} after the parameters")
        else:
            positional.append(word)

    if name[0] in "xXmM":
        if len(positional) < 2:
            raise FormError(f"{path}:{number}: {name}: needs nets and a model")
        device = Device(name, tuple(net.lower() for net in positional[:-1]),
                        positional[-1].lower(), parameters, number)
        if device.model.endswith(("nmos", "pmos")) and len(device.nets) != 4:
            raise FormError(f"{path}:{number}: {name}: a transistor has 4 nets, "
                            f"found {len(device.nets)}")
        return device

    if name[0] in "cCrRlL":
        if len(positional) != 3 or parse_number(positional[2]) is None:
            raise FormError(f"{path}:{number}: {name}: needs two nets and a value")
        return None
    raise FormError(f"{path}:{number}: {name}: element of unknown kind")


def parse_netlist(text, path="<netlist>", cell=None):
    """The one .subckt of a netlist (or the one named cell) with its devices.

    Continuation lines (+) are joined, comments (*, and $ or ; after a
    blank) dropped. X and M lines give devices, C, R and L lines are read
    and left out. A line that does not fit raises FormError with its place.
    Parameter values must be numbers, with SPICE scale suffixes allowed.
    """
    circuits = []
    current = None
    for number, line in _statements(text, path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise FormError(f"{path}:{number}: .subckt inside .subckt {current.cell}")
            if len(words) < 2 or "=" in words[1]:
                raise FormError(f"{path}:{number}: .subckt without a name")
            ports = tuple(word.lower() for word in words[2:] if "=" not in word)
            current = Netlist(str(path), words[1], ports)
        elif keyword == ".ends":
            if current is None:
                raise FormError(f"{path}:{number}: .ends without .subckt")
            circuits.append(current)
            current = None
        elif keyword.startswith("."):
            if keyword not in IGNORED_COMMANDS:
                raise FormError(f"{path}:{number}: unknown command {words[0]}")
        else:
            device = _element(words, number, path)
            if current is None:
                raise FormError(f"{path}:{number}: {words[0]} outside a .subckt")
            if device is not None:
                current.devices.append(device)

    if current is not None:
        raise FormError(f"{path}: .subckt {current.cell} has no .ends")
    if cell is not None:
        circuits = [circuit for circuit in circuits if circuit.cell.lower() == cell.lower()]
    if len(circuits) != 1:
        wanted = f".subckt {cell}" if cell else "one .subckt"
        raise FormError(f"{path}: expected {wanted}, found {len(circuits)}")
    return circuits[0]


def read_netlist(path, cell=None):
    path = Path(path)
    return parse_netlist(path.read_text(encoding="utf-8"), path, cell)


# COMPARISON

def _micrometres(metres):
    return f"{metres * 1e6:.6g}u"


def _signature(device, known):
    """Model, l and the nets of a transistor; drain and source may swap."""
    drain, gate, source, bulk = (net if net in known else ANONYMOUS for net in device.nets)
    length = round(device.value("l", 0.0) * 1e9, 3)  # nm
    return (device.model, length, gate, bulk, tuple(sorted((drain, source))))


def _describe(signature):
    model, length, gate, bulk, channel = signature
    return (f"{model} l={_micrometres(length * 1e-9)} g={gate} d/s={'/'.join(channel)} "
            f"b={bulk}")


def _fingers(devices):
    return sum(int(device.value("ng", 1)) * int(device.value("m", 1)) for device in devices)


def _width(devices):
    return sum(device.value("w", 0.0) * device.value("m", 1) for device in devices)


def _forms(devices):
    forms = Counter(f"w={_micrometres(device.value('w', 0.0))} ng={device.value('ng', 1):g}"
                    for device in devices)
    return ", ".join(f"{count} x {text}" for text, count in sorted(forms.items()))


def _sort_key(device):
    return device.value("w", 0.0), device.value("ng", 1), device.value("m", 1)


def _compare_group(names, schematic, extracted):
    differences = []
    drawn_rfmode = {device.value("rfmode", 0) for device in schematic}
    for device in extracted:
        if device.value("rfmode", 0) not in drawn_rfmode:
            differences.append(Difference("rfmode", f"{names} against {device.name}: rfmode="
                                          f"{device.value('rfmode', 0):g} extracted, rfmode="
                                          f"{'/'.join(f'{r:g}' for r in sorted(drawn_rfmode))} "
                                          f"drawn"))

    if len(schematic) != len(extracted):
        same_fingers = _fingers(schematic) == _fingers(extracted)
        same_width = math.isclose(_width(schematic), _width(extracted), rel_tol=WIDTH_TOLERANCE)
        if not (same_fingers and same_width):
            kind = "count"
        else:
            kind = "split" if len(extracted) > len(schematic) else "merged"
        message = (f"{names}: {len(schematic)} instance(s) in the schematic "
                   f"({_forms(schematic)}), {len(extracted)} in the extraction "
                   f"({_forms(extracted)})")
        return differences + [Difference(kind, message)]

    for wanted, found in zip(sorted(schematic, key=_sort_key), sorted(extracted, key=_sort_key)):
        label = f"{wanted.name} against {found.name}"
        if found.value("ng", 1) != wanted.value("ng", 1):
            differences.append(Difference("ng", f"{label}: ng={found.value('ng', 1):g} "
                                                f"extracted, ng={wanted.value('ng', 1):g} drawn"))
        if found.value("m", 1) != wanted.value("m", 1):
            differences.append(Difference("m", f"{label}: m={found.value('m', 1):g} "
                                               f"extracted, m={wanted.value('m', 1):g} drawn"))
        if not math.isclose(found.value("w", 0.0), wanted.value("w", 0.0),
                            rel_tol=WIDTH_TOLERANCE):
            differences.append(Difference("width", f"{label}: w="
                                          f"{_micrometres(found.value('w', 0.0))} extracted, "
                                          f"w={_micrometres(wanted.value('w', 0.0))} drawn"))
    return differences


def compare(schematic, extracted):
    """Differences in device form between a schematic netlist and an extracted one.

    Only transistors are compared (X or M lines with four nets and a model
    ending in nmos or pmos). Extracted devices have no schematic names, so
    they are matched by signature: model, l to the nm, gate net, bulk net and
    the pair of drain and source nets in either order. A net name counts when
    it occurs in both netlists (the ports, and the inner nets that the
    extraction kept); any other net becomes anonymous. Within a signature the
    schematic's instances and the extracted ones must agree one to one in
    w (within 1%), ng and m, after sorting by w, ng and m. Dummies are thus
    separate instances on both sides. A signature with another number of
    instances but the same total width and fingers is a "split" when the
    extraction has more instances (fingers drawn as one instance and
    extracted as several) and "merged" when it has fewer (dummies joined).
    Every transistor must also use one of MODELS, and an extracted one must
    carry the rfmode of the schematic's instances it is matched to (absent
    means 0).
    """
    differences = []
    if extracted.ports != schematic.ports:
        differences.append(Difference("ports", f"ports {' '.join(extracted.ports)} extracted, "
                                               f"{' '.join(schematic.ports)} in the schematic"))

    for netlist in (schematic, extracted):
        for device in netlist.transistors():
            if device.model not in MODELS:
                differences.append(Difference("model", f"{netlist.path}:{device.line}: "
                                                       f"{device.name} uses {device.model}"))

    common = ({net for device in schematic.transistors() for net in device.nets}
              & {net for device in extracted.transistors() for net in device.nets})
    known = common | set(schematic.ports)
    groups = defaultdict(lambda: ([], []))
    for side, netlist in enumerate((schematic, extracted)):
        for device in netlist.transistors():
            groups[_signature(device, known)][side].append(device)

    for signature, (drawn, found) in sorted(groups.items(), key=lambda item: str(item[0])):
        names = ", ".join(device.name for device in drawn)
        if not found:
            differences.append(Difference("missing", f"{names} ({_describe(signature)}): "
                                                     f"no extracted transistor with these nets"))
        elif not drawn:
            extra = ", ".join(device.name for device in found)
            differences.append(Difference("extra", f"extracted {extra} ({_describe(signature)}): "
                                                   f"no schematic transistor with these nets"))
        else:
            differences += _compare_group(names, drawn, found)
    return differences


def compare_files(schematic, extracted, cell=None):
    return compare(read_netlist(schematic, cell), read_netlist(extracted, cell))
