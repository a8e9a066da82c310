import os
import re
from pathlib import Path

import jinja2

from hootir.sizes import (GENERATOR, SET_PINS, STAGE1, cap_array, cap_dummies, cap_holes_text,
                          finger_um)

CELL = "notch_core"
PORTS = {"notch_core": (("gate", "ipin"), ("inotch", "ipin"), ("vdd", "iopin"), ("vss", "iopin")),
         "notch": (("x", "iopin"), ("inotch", "ipin"), ("vdd", "iopin"), ("vss", "iopin")),
         GENERATOR: (*((f"nset{k}", "ipin") for k in reversed(range(SET_PINS))),
                     ("inotch", "opin"), ("vdd", "iopin"), ("vss", "iopin")),
         STAGE1: (("rfin", "ipin"), ("vb1", "ipin"), ("x", "opin"), ("vdd", "iopin"),
                  ("vss", "iopin"))}
SUPPLIES = ("vdd", "vss")
DIRECTIONS = {"ipin": "in", "opin": "out", "iopin": "inout"}
XSCHEM_VERSION = "3.4.7"
KIT_LIBRARY = "sg13g2_pr"

# Pin offsets of the kit symbols, taken from their B 5 boxes
MOS_PINS = {"nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
            "pmos": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}}
CAP_PINS = {"c0": (0, -30), "c1": (0, 30)}
RESISTOR_PINS = {"p": (0, -30), "m": (0, 30)}
SPIRAL_PINS = {"p": (0, -30), "m": (0, 30), "sub": (30, 30)}
CORE_PINS = {"gate": (-100, -20), "inotch": (-100, 20), "vdd": (0, -80), "vss": (0, 80)}

# Drawing pitch
DEVICE_PITCH = 220
CAP_PITCH = 160
ROW_PITCH = 200
CAPS_PER_ROW = 6

ABSOLUTE_PATH = re.compile(r"(^|[\s=\"'{(])(/|~/|[A-Za-z]:[\\/])\w")


class TemplateError(Exception):
    """A template that is missing or does not render."""


def default_templates():
    return Path(__file__).resolve().parent.parent / "xschem" / "templates"


def micrometres(value):
    """SPICE text of a length in um, such as 6.25u."""
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return f"{text}u"


def braced(text):
    """An xschem field: text in braces, with backslash, { and } escaped."""
    for character in ("\\", "{", "}"):
        text = text.replace(character, "\\" + character)
    return "{" + text + "}"


# PLACEMENT

def _attributes(properties):
    return "".join(f"{key}={value}\n" for key, value in properties)


def _mos(name, transistor, nets, x, y, w_um=None, ng=None):
    kind = "pmos" if transistor["model"].endswith("pmos") else "nmos"
    rf = transistor["rfmode"] == 1
    symbol = f"{KIT_LIBRARY}/sg13_lv{'_rf' if rf else ''}_{kind}.sym"
    properties = [("name", name),
                  ("l", micrometres(transistor["l_um"])),
                  ("w", micrometres(transistor["w_um"] if w_um is None else w_um)),
                  ("ng", str(transistor["ng"] if ng is None else ng)),
                  ("m", "1")]
    if rf:
        properties.append(("rfmode", "1"))
    properties += [("model", transistor["model"]), ("spiceprefix", "X")]
    labels = [(x + dx, y + dy, nets[pin], dx > 0) for pin, (dx, dy) in MOS_PINS[kind].items()]
    values = dict(properties)
    line = (f"X{name} {nets['D']} {nets['G']} {nets['S']} {nets['B']} {transistor['model']} "
            f"w={values['w']} l={values['l']} ng={values['ng']} m=1"
            + (" rfmode=1" if rf else ""))
    return {"symbol": symbol, "x": x, "y": y, "attributes": _attributes(properties),
            "labels": labels, "line": line}


def _cap(name, w_um, l_um, nets, x, y):
    properties = [("name", name),
                  ("model", "cap_cmim"),
                  ("w", micrometres(w_um)),
                  ("l", micrometres(l_um)),
                  ("m", "1"),
                  ("spiceprefix", "X")]
    labels = [(x + dx, y + dy, nets[pin], True) for pin, (dx, dy) in CAP_PINS.items()]
    values = dict(properties)
    line = f"X{name} {nets['c0']} {nets['c1']} cap_cmim w={values['w']} l={values['l']} m=1"
    return {"symbol": f"{KIT_LIBRARY}/cap_cmim.sym", "x": x, "y": y,
            "attributes": _attributes(properties), "labels": labels, "line": line}


def _resistor(name, resistor, nets, x, y):
    # The body is the substrate, which the cell reaches through vss
    properties = [("name", name),
                  ("w", micrometres(resistor["w_um"])),
                  ("l", micrometres(resistor["l_um"])),
                  ("model", resistor["model"]),
                  ("body", nets["body"]),
                  ("spiceprefix", "X"),
                  ("b", "0"),
                  ("m", "1")]
    labels = [(x + dx, y + dy, nets[pin], True) for pin, (dx, dy) in RESISTOR_PINS.items()]
    values = dict(properties)
    line = (f"X{name} {nets['p']} {nets['m']} {nets['body']} {resistor['model']} "
            f"w={values['w']} l={values['l']} m=1 b=0")
    return {"symbol": f"{KIT_LIBRARY}/{resistor['model']}.sym", "x": x, "y": y,
            "attributes": _attributes(properties), "labels": labels, "line": line}


def _spiral(name, spiral, nets, x, y):
    properties = [("name", name),
                  ("w", micrometres(spiral["w_um"])),
                  ("s", micrometres(spiral["s_um"])),
                  ("d", micrometres(spiral["d_um"])),
                  ("nr_r", str(spiral["turns"])),
                  ("m", "1"),
                  ("device", "inductor2"),
                  ("spiceprefix", "X")]
    labels = [(x + dx, y + dy, nets[pin], dx >= 0) for pin, (dx, dy) in SPIRAL_PINS.items()]
    values = dict(properties)
    line = (f"X{name} {nets['p']} {nets['m']} {nets['sub']} inductor2 w={values['w']} "
            f"s={values['s']} d={values['d']} nr_r={values['nr_r']} m=1")
    return {"symbol": f"{KIT_LIBRARY}/inductor.sym", "x": x, "y": y,
            "attributes": _attributes(properties), "labels": labels, "line": line}


def _core(name, nets, x, y):
    labels = [(x + dx, y + dy, nets[pin], dx >= 0) for pin, (dx, dy) in CORE_PINS.items()]
    line = f"x{name} {nets['gate']} {nets['inotch']} {nets['vdd']} {nets['vss']} notch_core"
    return {"symbol": "notch_core.sym", "x": x, "y": y,
            "attributes": _attributes([("name", f"x{name}")]), "labels": labels, "line": line}


def _notch_placement(sizes):
    lf, cn = sizes["lf"], sizes["cn"]
    # One instance for each unit that the layout draws
    plates = [_cap(f"Cn{index + 1}", cn["w_um"], cn["l_um"], {"c0": "x", "c1": "vss"},
                   DEVICE_PITCH + index * CAP_PITCH, 0) for index in range(cn["units"])]
    units = "one unit" if cn["units"] == 1 else f"{cn['units']} units in parallel"
    return [{"caption": f"Lf from node X to the gate of Mn, and Cn at node X, {units}", "y": 0,
             "instances": [_spiral("Lf", lf, {"p": "x", "m": "gate", "sub": "vss"}, 0, 0), *plates]},
            {"caption": "Notch core: Mn, Cf and the If mirror", "y": ROW_PITCH,
             "instances": [
                 _core("core", {"gate": "gate", "inotch": "inotch", "vdd": "vdd", "vss": "vss"},
                       DEVICE_PITCH, ROW_PITCH + 40)]}]


def _pins(drain, gate, source, body):
    return {"D": drain, "G": gate, "S": source, "B": body}


def _plates(prefix, plate, nets, x, y):
    """One cap_cmim instance for each unit of a plate, side by side from x."""
    return [_cap(f"{prefix}{index + 1}", plate["w_um"], plate["l_um"], nets,
                 x + index * CAP_PITCH, y) for index in range(plate["units"])]


def _units(plate):
    return "one unit" if plate["units"] == 1 else f"{plate['units']} units in parallel"


def _stage1_placement(sizes):
    if STAGE1 not in sizes:
        raise TemplateError(f"{STAGE1}: the sizes hold no {STAGE1}")
    stage = sizes[STAGE1]
    cblock, cex = stage["cblock"], stage["cex"]
    groups = []

    # Input match and gate bias
    y = 0
    after = (cblock["units"] - 1) * CAP_PITCH + DEVICE_PITCH
    groups.append({"caption": f"Cblock in series with rfin, {_units(cblock)}, Lg to the gate of "
                              "M1, and Rb from vb1 to the gate", "y": y,
                   "instances": [
                       *_plates("Cblock", cblock, {"c0": "rfin", "c1": "blocked"}, 0, y),
                       _spiral("Lg", stage["lg"], {"p": "blocked", "m": "g1", "sub": "vss"},
                               after, y),
                       _resistor("Rb", stage["rb"], {"p": "vb1", "m": "g1", "body": "vss"},
                                 after + DEVICE_PITCH, y)]})

    # Input device and its degeneration
    y += ROW_PITCH
    after = DEVICE_PITCH + (cex["units"] - 1) * CAP_PITCH + DEVICE_PITCH
    groups.append({"caption": f"M1 with Cex from its gate to its source, {_units(cex)}, and Ls "
                              "from its source to vss", "y": y,
                   "instances": [
                       _mos("M1", stage["m1"], _pins("c1", "g1", "s1", "vss"), 0, y),
                       *_plates("Cex", cex, {"c0": "g1", "c1": "s1"}, DEVICE_PITCH, y),
                       _spiral("Ls", stage["ls"], {"p": "s1", "m": "vss", "sub": "vss"},
                               after, y)]})

    # Cascode and its load
    y += ROW_PITCH
    groups.append({"caption": "M1c, the cascode with its gate at vdd, and Ld1 from node X to vdd",
                   "y": y,
                   "instances": [
                       _mos("M1c", stage["m1c"], _pins("x", "vdd", "c1", "vss"), 0, y),
                       _spiral("Ld1", stage["ld1"], {"p": "x", "m": "vdd", "sub": "vss"},
                               DEVICE_PITCH, y)]})
    return groups


def _generator_placement(sizes):
    generator = sizes[GENERATOR]
    unit, switch, binary = generator["unit"], generator["switch"], generator["legs"]["binary"]
    fixed = generator["legs"]["fixed"]
    groups = []

    # Beta multiplier
    y = 0
    groups.append({"caption": "Ma and Mb, the NMOS pair, with Rs under the source of Mb", "y": y,
                   "instances": [
                       _mos("Ma", generator["ma"], _pins("ngate", "ngate", "vss", "vss"), 0, y),
                       _mos("Mb", generator["mb"], _pins("pgate", "ngate", "source", "vss"),
                            DEVICE_PITCH, y),
                       _resistor("Rs", generator["rs"], {"p": "source", "m": "vss", "body": "vss"},
                                 2 * DEVICE_PITCH, y)]})
    y += ROW_PITCH
    groups.append({"caption": "Mc and Md, the 1:1 PMOS mirror", "y": y,
                   "instances": [
                       _mos("Mc", generator["mc"], _pins("ngate", "pgate", "vdd", "vdd"), 0, y),
                       _mos("Md", generator["md"], _pins("pgate", "pgate", "vdd", "vdd"),
                            DEVICE_PITCH, y)]})

    # Start-up
    y += ROW_PITCH
    groups.append({"caption": "Start-up, off once Ma conducts", "y": y,
                   "instances": [
                       _mos("Ms1", generator["ms1"], _pins("kick", "vss", "vdd", "vdd"), 0, y),
                       _mos("Ms2", generator["ms2"], _pins("kick", "ngate", "vss", "vss"),
                            DEVICE_PITCH, y),
                       _mos("Ms3", generator["ms3"], _pins("pgate", "kick", "ngate", "vss"),
                            2 * DEVICE_PITCH, y)]})

    # Output mirror
    y += ROW_PITCH
    legs = [_mos("Mo", unit, _pins("inotch", "pgate", "vdd", "vdd"), 0, y,
                 fixed * unit["w_um"], fixed * unit["ng"])]
    for k, units in enumerate(binary):
        legs.append(_mos(f"Mo{k}", unit, _pins(f"leg{k}", "pgate", "vdd", "vdd"),
                         (k + 1) * DEVICE_PITCH, y, units * unit["w_um"], units * unit["ng"]))
    groups.append({"caption": f"Output mirror, a fixed leg of {fixed} units and binary legs of "
                              + ", ".join(map(str, binary[:-1])) + f" and {binary[-1]}",
                   "y": y, "instances": legs})
    y += ROW_PITCH
    groups.append({"caption": "Switches of the binary legs, on with nset at vdd", "y": y,
                   "instances": [
                       _mos(f"Mw{k}", switch, _pins(f"leg{k}", f"nset{k}", "inotch", "vss"),
                            (k + 1) * DEVICE_PITCH, y, units * switch["w_um"], units * switch["ng"])
                       for k, units in enumerate(binary)]})
    return groups


def placement(sizes, cell=CELL):
    """Groups of instances of the schematic, each with a caption and its place."""
    if cell == "notch":
        return _notch_placement(sizes)
    if cell == GENERATOR:
        return _generator_placement(sizes)
    if cell == STAGE1:
        return _stage1_placement(sizes)
    if cell != CELL:
        raise TemplateError(f"{cell}: no such cell")
    mn, mr, mt, cf = sizes["mn"], sizes["mr"], sizes["mt"], sizes["cf"]
    shorted = {pin: "vss" for pin in ("D", "G", "S", "B", "c0", "c1")}
    groups = []

    # Notch transistor and its end dummies
    y = 0
    groups.append({"caption": "Mn, notch transistor, with a dummy finger at each end", "y": y,
                   "instances": [
                       _mos("Mn", mn, {"D": "vdd", "G": "gate", "S": "src", "B": "vss"}, 0, y),
                       _mos("Mnd1", mn, shorted, DEVICE_PITCH, y, finger_um(mn), 1),
                       _mos("Mnd2", mn, shorted, 2 * DEVICE_PITCH, y, finger_um(mn), 1)]})

    # If mirror and its end dummies
    y += ROW_PITCH
    groups.append({"caption": "Mr and Mt, If mirror, with a dummy finger at each end", "y": y,
                   "instances": [
                       _mos("Mr", mr, {"D": "inotch", "G": "inotch", "S": "vss", "B": "vss"}, 0, y),
                       _mos("Mt", mt, {"D": "src", "G": "inotch", "S": "vss", "B": "vss"},
                            DEVICE_PITCH, y),
                       _mos("Mmd1", mt, shorted, 2 * DEVICE_PITCH, y, finger_um(mt), 1),
                       _mos("Mmd2", mt, shorted, 3 * DEVICE_PITCH, y, finger_um(mt), 1)]})

    # Cf bank, its dummy ring and its holes
    rows, columns, holes = cap_array(cf["units"])
    dummies = cap_dummies(cf["units"])
    array = f"Cf, {cf['units']} units in {rows} rows of {columns}"
    ring = f"Cf dummies, {dummies - len(holes)} in the ring around the array"
    if holes:
        places = cap_holes_text(holes).replace(",", ", ")
        captions = (f"{array}, holes at row:column {places}",
                    f"{ring} and {len(holes)} in its holes")
    else:
        captions = (f"{array}, no holes", ring)
    for caption, count, prefix, nets in (
            (captions[0], cf["units"], "Cf", {"c0": "src", "c1": "vss"}),
            (captions[1], dummies, "Cfd", shorted)):
        y += ROW_PITCH
        instances = []
        for index in range(count):
            row, column = divmod(index, CAPS_PER_ROW)
            instances.append(_cap(f"{prefix}{index + 1}", cf["unit_w_um"], cf["unit_l_um"],
                                  nets, column * CAP_PITCH, y + row * ROW_PITCH))
        groups.append({"caption": caption, "y": y, "instances": instances})
        y += (count - 1) // CAPS_PER_ROW * ROW_PITCH

    return groups


def cells(sizes):
    """The cells of PORTS that the sizes describe; stage1 only when the sizes hold it."""
    return [cell for cell in PORTS if cell != STAGE1 or STAGE1 in sizes]


def netlist_lines(sizes, cell=CELL):
    """Device lines that xschem should write for the schematic of cell, in its order."""
    return [instance["line"] for group in placement(sizes, cell)
            for instance in group["instances"]]


# RENDERING

def template_environment(templates):
    templates = Path(templates)
    if not templates.is_dir():
        raise TemplateError(f"{templates}: no such template folder")
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(templates)),
                                     undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True,
                                     trim_blocks=True, lstrip_blocks=True,
                                     autoescape=False)
    environment.filters["braced"] = braced
    return environment


def render_views(sizes, source, templates=None, cell=CELL):
    """Text of CELL.sch and CELL.sym, by file name.

    source is the sizes file as it should be named in the views (a path
    relative to the project's root, so that the views are reproducible).
    """
    environment = template_environment(templates or default_templates())
    if cell not in PORTS:
        raise TemplateError(f"{cell}: no such cell")
    ports = PORTS[cell]
    # Outputs stand on the right of the symbol, other signals on the left
    sides = {"left": [name for name, kind in ports if name not in SUPPLIES and kind != "opin"],
             "right": [name for name, kind in ports if name not in SUPPLIES and kind == "opin"]}

    def place(name):
        for side, names in sides.items():
            if name in names:
                return side, 40 * names.index(name) - 20 * (len(names) - 1)
        return None, None

    context = {"cell": cell,
               "version": XSCHEM_VERSION,
               "notice": f"Generated by hootir from {source}. Do not edit.",
               "origin": f"Sizes: {sizes['origin']}",
               "ports": [{"name": name, "symbol": f"{kind}.sym", "dir": DIRECTIONS[kind],
                          "side": place(name)[0], "y": place(name)[1]}
                         for name, kind in ports],
               "groups": placement(sizes, cell)}
    views = {}
    for view in ("sch", "sym"):
        try:
            views[f"{cell}.{view}"] = environment.get_template(f"cell.{view}.j2").render(context)
        except jinja2.TemplateError as error:
            raise TemplateError(f"cell.{view}.j2: {error}") from None
    return views


def write_views(views, out):
    """Write every view into the folder out; each file appears whole or not at all."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in views.items():
        target = out / name
        partial = target.with_name(target.name + ".partial")
        partial.write_text(text, encoding="utf-8")
        os.replace(partial, target)


# NETLIST

class NetlistError(Exception):
    """A netlist from xschem that is not the .subckt expected."""


def tidy_netlist(text, source, expected=None, cell=CELL):
    """The netlist xschem wrote, without lines that name this machine.

    xschem starts with `** sch_path:` and the absolute path of the schematic,
    and repeats it with `** sym_path:` for every cell below; those lines go, and
    a first comment names the schematic by its path in the project. Any other absolute path left over is an error. Given expected
    device lines, the netlist must hold those and no others, in any order.
    """
    lines = [f"* netlisted by xschem from {source}"]
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith(("** sch_path:", "** sym_path:")):
            continue
        if ABSOLUTE_PATH.search(line):
            raise NetlistError(f"line {number}: absolute path left in the netlist: {line}")
        lines.append(line.rstrip())

    while lines and not lines[-1]:
        lines.pop()
    words = [line.split() for line in lines]
    if not any(w[:2] == [".subckt", cell] for w in words):
        raise NetlistError(f"no .subckt {cell} line; was top_is_subckt set?")
    if not any(w[:1] == [".ends"] for w in words):
        raise NetlistError("no .ends line")

    if expected is not None:
        devices = [line for line in lines if line and line[0] not in "*.+"]
        missing = [line for line in expected if line not in devices]
        extra = [line for line in devices if line not in expected]
        if missing or extra:
            shown = [f"missing: {line}" for line in missing] + [f"extra: {line}" for line in extra]
            raise NetlistError(f"{len(missing)} device line(s) missing and {len(extra)} extra "
                               f"(a kit symbol not found?): {'; '.join(shown[:3])}")
    return "\n".join(lines) + "\n"
