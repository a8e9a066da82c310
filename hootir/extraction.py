import re

from hootir import inductor
from hootir.render import micrometres

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?$", re.I)
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9, "t": 1e12}


class ExtractionError(Exception):
    """A Magic netlist that cannot be turned into the cell's extraction."""


def spice_number(word):
    """Value of a SPICE number with no unit after its scale (6.25f, 1e-15); None if none."""
    match = NUMBER.match(word)
    if not match:
        return None
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def _cap_value(word):
    if spice_number(word) is None:
        raise ExtractionError(f"capacitance {word!r} is not a number")
    return word


def spiral_lines(name, ends, sub, spiral, capacitance_f, lead_h=0.0):
    """The inductor2 instance with its own oxide capacitance off and the inductance of
    its outside leads, and the spiral's metal capacitance split between its two ends
    as wiring capacitors."""
    if not capacitance_f > 0:
        raise ExtractionError(f"spiral {name}: metal capacitance {capacitance_f!r} is not positive")
    if not lead_h >= 0:
        raise ExtractionError(f"spiral {name}: lead inductance {lead_h!r} is negative or not a number")
    first, second = ends
    half = capacitance_f / 2.0
    return [f"X{name} {first} {second} {sub} inductor2 w={micrometres(spiral['w_um'])} "
            f"s={micrometres(spiral['s_um'])} d={micrometres(spiral['d_um'])} "
            f"nr_r={spiral['turns']} m=1 oxide=0 lead={lead_h:.4g}",
            f"C{name}a {first} {sub} {half:.6g}",
            f"C{name}b {second} {sub} {half:.6g}"]


def own_extraction(magic_text, cell, ports, spirals):
    """The cell's netlist from Magic's flat extraction of its layout without spirals.

    spirals is a list of (name, (end, end), sub, spiral, capacitance_f, lead_h). Every
    net that a spiral or a port names must be in Magic's netlist, since a net
    that Magic did not find would leave the spiral unconnected.
    """
    body, nets, header = [], set(), None
    for number, line in enumerate(magic_text.splitlines(), 1):
        stripped = line.split("$")[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        match = SUBCKT.match(stripped)
        if match:
            if header is not None:
                raise ExtractionError(f"line {number}: a second .subckt")
            header = match.group(1)
            continue
        if stripped.lower().startswith(".ends"):
            continue
        if stripped.startswith("."):
            raise ExtractionError(f"line {number}: unexpected control line {stripped!r}")
        words = stripped.split()
        kind = words[0][0].upper()
        if kind == "X" and len(words) >= 4:
            model = next((word for word in words[1:] if "=" not in word and
                          word in MOS_MODELS + ("cap_cmim",)), None)
            if model is None:
                raise ExtractionError(f"line {number}: device of no known model: {stripped!r}")
            pins = words[1:words.index(model)]
            nets.update(pins)
            if model in MOS_MODELS:
                # The kit adds estimated parasitics unless the instance is marked as extracted
                words = [word for word in words if not word.startswith("pre_layout=")]
                words.append("pre_layout=0")
            body.append(" ".join(words))
        elif kind == "C" and len(words) == 4:
            nets.update(words[1:3])
            body.append(" ".join(["Cw" + words[0][1:], words[1], words[2], _cap_value(words[3])]))
        else:
            raise ExtractionError(f"line {number}: cannot read {stripped!r}")
    if header is None:
        raise ExtractionError("no .subckt line")
    if not body:
        raise ExtractionError("no devices")

    for port in ports:
        if port not in nets:
            raise ExtractionError(f"port {port} is on no device or capacitor of the layout")
    for name, ends, sub, spiral, capacitance_f, lead_h in spirals:
        for net in (*ends, sub):
            if net not in nets:
                raise ExtractionError(f"spiral {name}: net {net} is not in the layout")
        body += spiral_lines(name, ends, sub, spiral, capacitance_f, lead_h)

    lines = [f"* {cell}, extracted by Magic without its spirals, which hootir adds",
             f".subckt {cell} {' '.join(ports)}", *body, ".ends"]
    return "\n".join(lines) + "\n"


def wiring_capacitance(text):
    """Sum of the capacitors of a netlist, in farads."""
    total = 0.0
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0][0].upper() == "C":
            if len(words) != 4 or spice_number(words[3]) is None:
                raise ExtractionError(f"cannot read capacitor line {line!r}")
            total += spice_number(words[3])
    return total


PIN_LINE = re.compile(r"^set spiral\(([a-z0-9_]+)\) (\S+)$")


def _matches(text, pattern, path):
    """Matches of every line that is not blank; any other line is an error."""
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = pattern.match(line.strip())
        if not match:
            raise ExtractionError(f"{path}:{number}: cannot read {line.strip()!r}")
        yield number, match


def read_spiral_pins(text, path="pins"):
    """The drawn geometry from the pin file of layout/inductor2.py, in the sizes' keys."""
    values = {match.group(1): match.group(2) for _, match in _matches(text, PIN_LINE, path)}
    spiral = {}
    for key in ("w_um", "s_um", "d_um", "turns"):
        if key not in values:
            raise ExtractionError(f"{path}: no spiral({key})")
        value = spice_number(values[key])
        if value is None or not value > 0:
            raise ExtractionError(f"{path}: spiral({key}) = {values[key]} is not a positive number")
        spiral[key] = value
    if spiral["turns"] != int(spiral["turns"]):
        raise ExtractionError(f"{path}: spiral(turns) = {values['turns']} is not a whole number")
    spiral["turns"] = int(spiral["turns"])
    return spiral


LEAD_LINE = re.compile(r"^set lead\((la|lb)\) \{(.*)\}$")


def read_leads(text, path="leads"):
    """Leads drawn outside the PCell, from the lead file of layout/notch.tcl.

    Each line is set lead(la) or lead(lb) {x0 y0 x1 y1 width}, in um on
    TopMetal1, from the PCell's pin outward. Returns {"la": [...], "lb": [...]}
    of (x0, y0, x1, y1, width) tuples.
    """
    leads = {"la": [], "lb": []}
    for number, match in _matches(text, LEAD_LINE, path):
        words = match.group(2).split()
        values = [spice_number(word) for word in words]
        if len(values) != 5 or any(value is None for value in values) or not values[4] > 0:
            raise ExtractionError(f"{path}:{number}: a lead is x0 y0 x1 y1 and a positive width, "
                                  f"got {match.group(2)!r}")
        leads[match.group(1)].append(tuple(values))
    if not leads["la"] or not leads["lb"]:
        raise ExtractionError(f"{path}: no lead at {'la' if not leads['la'] else 'lb'}")
    return leads


def lead_inductance(spiral, leads):
    """What the TopMetal1 leads of read_leads add to the spiral's L by the sum, H."""
    z_um, thickness_um = inductor.LAYERS["TopMetal1"]
    pieces = [inductor.Segment((x0, y0, z_um), (x1, y1, z_um), width, thickness_um, "TopMetal1")
              for end in ("la", "lb") for x0, y0, x1, y1, width in leads[end]]
    return inductor.inductance(spiral, pieces) - inductor.inductance(spiral)
