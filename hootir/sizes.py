import math
import tomllib
from pathlib import Path

from hootir.inductor import outer_diameter

KIT = "ihp-sg13g2"
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
NMOS, PMOS = MODELS
MIRROR_TOLERANCE = 0.01  # relative, on If / Iref against the width ratio

# Laws of hootir.generator that notch_bias may follow, with the resistor each one takes
LAWS = {"ptat": "rppd", "cgm_rppd": "rppd", "cgm_rhigh": "rhigh"}
RESISTORS = ("rppd", "rhigh")
SET_PINS = 3  # nset0 to nset2


class SizesError(Exception):
    """A sizes file that cannot be read or does not describe notch_core."""


# KEY KINDS

def _text(value):
    return isinstance(value, str)


def _positive_number(value):
    number = isinstance(value, (int, float)) and not isinstance(value, bool)
    return number and math.isfinite(value) and value > 0


def _positive_integer(value):
    return isinstance(value, int) and not isinstance(value, bool) and value > 0


def _model(value):
    return value in MODELS


def _rfmode(value):
    return isinstance(value, int) and not isinstance(value, bool) and value in (0, 1)


def _law(value):
    return isinstance(value, str) and value in LAWS


def _resistor(value):
    return isinstance(value, str) and value in RESISTORS


def _setting(value):
    return isinstance(value, int) and not isinstance(value, bool) and 0 <= value < 2 ** SET_PINS


def _binary_legs(value):
    # Leg k of the binary mirror is 2^k times the first
    return (isinstance(value, list) and len(value) == SET_PINS and _positive_integer(value[0])
            and all(_positive_integer(units) and units == value[0] * 2 ** k
                    for k, units in enumerate(value)))


TRANSISTOR_KEYS = {
    "model": (_model, "one of " + ", ".join(MODELS)),
    "w_um": (_positive_number, "a number greater than 0"),
    "l_um": (_positive_number, "a number greater than 0"),
    "ng": (_positive_integer, "a positive integer"),
    "rfmode": (_rfmode, "0 or 1"),
}

CAP_KEYS = {
    "unit_w_um": (_positive_number, "a number greater than 0"),
    "unit_l_um": (_positive_number, "a number greater than 0"),
    # Any count; cap_array lays it out common-centroid in a ring of dummies
    "units": (_positive_integer, "a positive integer"),
}

BIAS_KEYS = {
    "if_ma": (_positive_number, "a number greater than 0"),
    "iref_ma": (_positive_number, "a number greater than 0"),
}

SPIRAL_KEYS = {
    "w_um": (_positive_number, "a number greater than 0"),
    "s_um": (_positive_number, "a number greater than 0"),
    "d_um": (_positive_number, "a number greater than 0"),   # the kit's d, the inner opening
    "turns": (_positive_integer, "a positive integer"),
    "l_nh": (_positive_number, "a number greater than 0"),   # the L that d was picked for
}

PLATE_KEYS = {
    "w_um": (_positive_number, "a number greater than 0"),
    "l_um": (_positive_number, "a number greater than 0"),
    "units": (_positive_integer, "a positive integer"),   # in parallel, each of w_um by l_um
}

RESISTOR_KEYS = {
    "model": (_resistor, "one of " + ", ".join(RESISTORS)),
    "w_um": (_positive_number, "a number greater than 0"),
    "l_um": (_positive_number, "a number greater than 0"),
}

LEG_KEYS = {
    "fixed": (_positive_integer, "a positive integer"),   # units of the leg with no switch
    "binary": (_binary_legs, f"a list of {SET_PINS} unit counts, each twice the one before"),
}

GENERATOR_KEYS = {
    "law": (_law, "one of " + ", ".join(LAWS)),
    "core_ua": (_positive_number, "a number greater than 0"),   # of Ma and Mb at tt, by the law
    "nominal": (_setting, f"an integer from 0 to {2 ** SET_PINS - 1}"),
    "maximum": (_setting, f"an integer from 0 to {2 ** SET_PINS - 1}"),
}

# Each device of notch_bias, with the polarity it must have
GENERATOR_SECTIONS = {"ma": (TRANSISTOR_KEYS, NMOS), "mb": (TRANSISTOR_KEYS, NMOS),
                      "rs": (RESISTOR_KEYS, None),
                      "mc": (TRANSISTOR_KEYS, PMOS), "md": (TRANSISTOR_KEYS, PMOS),
                      "unit": (TRANSISTOR_KEYS, PMOS), "switch": (TRANSISTOR_KEYS, NMOS),
                      "legs": (LEG_KEYS, None),
                      "ms1": (TRANSISTOR_KEYS, PMOS), "ms2": (TRANSISTOR_KEYS, NMOS),
                      "ms3": (TRANSISTOR_KEYS, NMOS)}

STAGE1_BIAS_KEYS = {
    "id_ma": (_positive_number, "a number greater than 0"),   # drain current of M1
}

# Each table of stage1, with the model its device must have
STAGE1_SECTIONS = {"m1": (TRANSISTOR_KEYS, NMOS), "m1c": (TRANSISTOR_KEYS, NMOS),
                   "cex": (PLATE_KEYS, None), "cblock": (PLATE_KEYS, None),
                   "lg": (SPIRAL_KEYS, None), "ls": (SPIRAL_KEYS, None),
                   "ld1": (SPIRAL_KEYS, None),
                   "rb": (RESISTOR_KEYS, "rppd"),
                   "bias": (STAGE1_BIAS_KEYS, None)}

TOP_KEYS = {
    "kit": (_text, "a string"),
    "origin": (_text, "a string"),
}

SECTIONS = {"mn": TRANSISTOR_KEYS, "mr": TRANSISTOR_KEYS, "mt": TRANSISTOR_KEYS,
            "cf": CAP_KEYS, "bias": BIAS_KEYS}

NOTCH_SECTIONS = {"lf": SPIRAL_KEYS, "cn": PLATE_KEYS}

CELLS = {"notch_core": SECTIONS, "notch": NOTCH_SECTIONS}
GENERATOR = "notch_bias"
STAGE1 = "stage1"  # optional, kept nested because its section names repeat those of notch_core


# CHECKS

def _check_table(path, prefix, table, keys, tables=()):
    """Return the entries of one table, converted, in the order of keys."""
    if not isinstance(table, dict):
        raise SizesError(f"{path}: {prefix.rstrip('.')}: must be a table")

    unknown = sorted(set(table) - set(keys) - set(tables))
    if unknown:
        raise SizesError(f"{path}: {prefix}{unknown[0]}: unknown key")

    entries = {}
    for name, (accepts, wanted) in keys.items():
        if name not in table:
            raise SizesError(f"{path}: {prefix}{name}: missing")
        value = table[name]
        if not accepts(value):
            raise SizesError(f"{path}: {prefix}{name}: must be {wanted}, got {value!r}")
        if accepts is _positive_number:
            value = float(value)
        entries[name] = value
    return entries


def _check_mirror(path, sizes):
    # Mr and Mt share fingers and dummies, so they must agree in model, l and finger width.
    mr, mt = sizes["mr"], sizes["mt"]
    for name in ("model", "l_um"):
        if mr[name] != mt[name]:
            raise SizesError(f"{path}: notch_core.mt.{name}: must equal notch_core.mr.{name} "
                             f"in the mirror, got {mt[name]!r} and {mr[name]!r}")
    if not math.isclose(finger_um(mr), finger_um(mt), rel_tol=1e-9):
        raise SizesError(f"{path}: notch_core.mt.w_um: finger width {finger_um(mt):g} um "
                         f"differs from that of mr ({finger_um(mr):g} um)")

    ratio = mt["w_um"] / mr["w_um"]
    bias = sizes["bias"]
    wanted = bias["iref_ma"] * ratio
    if not math.isclose(bias["if_ma"], wanted, rel_tol=MIRROR_TOLERANCE):
        raise SizesError(f"{path}: notch_core.bias.if_ma: must be {ratio:g} x iref_ma "
                         f"({wanted:g}) by the mirror widths, got {bias['if_ma']!r}")


def _read_generator(path, document, iref_ma, outer=""):
    """The checked entries of notch_bias."""
    if GENERATOR not in document:
        raise SizesError(f"{path}: {outer}{GENERATOR}: missing")
    cell = document[GENERATOR]
    prefix = f"{outer}{GENERATOR}."
    generator = _check_table(path, prefix, cell, GENERATOR_KEYS, tables=tuple(GENERATOR_SECTIONS))
    generator.update(_read_sections(path, prefix, cell, GENERATOR_SECTIONS))

    if generator["rs"]["model"] != LAWS[generator["law"]]:
        raise SizesError(f"{path}: {prefix}rs.model: law {generator['law']} takes "
                         f"{LAWS[generator['law']]!r}, got {generator['rs']['model']!r}")
    if generator["nominal"] > generator["maximum"]:
        raise SizesError(f"{path}: {prefix}nominal: must not exceed maximum "
                         f"({generator['maximum']}), got {generator['nominal']}")

    # Matched pairs share length and finger width
    for first, second in (("ma", "mb"), ("md", "unit")):
        _check_matched(path, prefix, generator, first, second)
    if generator["mb"]["w_um"] <= generator["ma"]["w_um"]:
        raise SizesError(f"{path}: {prefix}mb.w_um: must exceed that of ma "
                         f"({generator['ma']['w_um']:g}), got {generator['mb']['w_um']:g}")
    if generator["mc"] != generator["md"]:
        raise SizesError(f"{path}: {prefix}mc: must equal {prefix}md in the 1:1 mirror")

    nominal, core_ua = generator["nominal"], generator["core_ua"]
    wanted = iref_ma * 1e3 / output_ratio(generator, nominal)
    if not math.isclose(core_ua, wanted, rel_tol=MIRROR_TOLERANCE):
        raise SizesError(f"{path}: {prefix}core_ua: the output mirror gives "
                         f"notch_core.bias.iref_ma ({iref_ma:g}) at setting {nominal} "
                         f"from {wanted:.4g} uA, got {core_ua!r}")
    return generator


def _read_stage1(path, cell, outer=""):
    """The checked entries of stage1, one table a device and its bias."""
    prefix = f"{outer}{STAGE1}."
    stage = _check_table(path, prefix, cell, {}, tables=tuple(STAGE1_SECTIONS))
    stage.update(_read_sections(path, prefix, cell, STAGE1_SECTIONS))
    return stage


def _read_sections(path, prefix, cell, sections):
    """The checked device tables of a cell, each of the model its section asks for."""
    found = {}
    for name, (keys, model) in sections.items():
        if name not in cell:
            raise SizesError(f"{path}: {prefix}{name}: missing")
        found[name] = _check_table(path, f"{prefix}{name}.", cell[name], keys)
        if model is not None and found[name]["model"] != model:
            raise SizesError(f"{path}: {prefix}{name}.model: must be {model!r}, "
                             f"got {found[name]['model']!r}")
    return found


def _check_matched(path, prefix, generator, first, second):
    one, other = generator[first], generator[second]
    if one["l_um"] != other["l_um"]:
        raise SizesError(f"{path}: {prefix}{second}.l_um: must equal {prefix}{first}.l_um, "
                         f"got {other['l_um']!r} and {one['l_um']!r}")
    if not math.isclose(finger_um(one), finger_um(other), rel_tol=1e-9):
        raise SizesError(f"{path}: {prefix}{second}.w_um: finger width {finger_um(other):g} um "
                         f"differs from that of {first} ({finger_um(one):g} um)")


# READER

def finger_um(transistor):
    return transistor["w_um"] / transistor["ng"]


def output_units(generator, setting):
    """Unit legs of notch_bias that feed inotch at a setting of nset[2:0]."""
    binary = generator["legs"]["binary"]
    return generator["legs"]["fixed"] + sum(units for k, units in enumerate(binary)
                                            if setting >> k & 1)


def output_ratio(generator, setting):
    """Current into inotch over that of Md at a setting, by the widths."""
    return output_units(generator, setting) * generator["unit"]["w_um"] / generator["md"]["w_um"]


def _edge_slots(rows, columns):
    return [(row, column) for row in range(rows) for column in range(columns)
            if row in (0, rows - 1) or column in (0, columns - 1)]


def cap_array(units):
    """Rows, columns and holes of the active part of the Cf bank.

    Among grids of R rows and C columns with R <= C <= R + 2 that hold the units
    with an even count of holes, no more holes than the grid has edge slots, the
    least R * C wins, then the least C - R. The holes are the edge slots farthest
    from the centre, taken in pairs symmetric about the centre; pairs at the same
    distance go in the order of their first slot. Holes are (row, column) pairs,
    sorted, and hold dummy units.
    """
    if not _positive_integer(units):
        raise ValueError(f"Cf units must be a positive integer, got {units!r}")

    best = None
    for rows in range(1, math.isqrt(units) + 2):
        for columns in range(rows, rows + 3):
            holes = rows * columns - units
            if holes < 0 or holes % 2 or holes > len(_edge_slots(rows, columns)):
                continue
            key = (rows * columns, columns - rows)
            if best is None or key < best[0]:
                best = (key, rows, columns, holes)
    if best is None:
        raise ValueError(f"no array of R <= C <= R + 2 holds {units} Cf units with paired holes")
    _, rows, columns, count = best

    # Squared distance from the centre, in half pitches
    def distance(slot):
        row, column = slot
        return (2 * row - rows + 1) ** 2 + (2 * column - columns + 1) ** 2

    pairs = set()
    for row, column in _edge_slots(rows, columns):
        partner = (rows - 1 - row, columns - 1 - column)
        if partner != (row, column):
            pairs.add(tuple(sorted([(row, column), partner])))
    order = sorted(pairs, key=lambda pair: (-distance(pair[0]), pair))
    holes = tuple(sorted(slot for pair in order[:count // 2] for slot in pair))
    return rows, columns, holes


def cap_dummies(units):
    """Dummy units of the Cf bank: the ring around the array and its holes."""
    rows, columns, holes = cap_array(units)
    return (rows + 2) * (columns + 2) - rows * columns + len(holes)


def cap_holes_text(holes):
    """Holes as one word for build/layout/sizes.tcl, such as 0:0,7:7, or none."""
    return ",".join(f"{row}:{column}" for row, column in holes) or "none"


def _document(path):
    try:
        return tomllib.loads(path.read_text(encoding="utf-8"))
    except OSError as error:
        raise SizesError(f"{path}: cannot be read ({error.strerror or error})") from None
    except UnicodeDecodeError:
        raise SizesError(f"{path}: is not UTF-8 text") from None
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: not valid TOML ({error})") from None


def _read_cells(path, document, prefix=""):
    """The checked cells of a sizes document; prefix names the table that holds them."""
    sizes = _check_table(path, prefix, document, TOP_KEYS, tables=(*CELLS, GENERATOR, STAGE1))
    if sizes["kit"] != KIT:
        raise SizesError(f"{path}: {prefix}kit: must be {KIT!r}, got {sizes['kit']!r}")

    for cell_name, sections in CELLS.items():
        if cell_name not in document:
            raise SizesError(f"{path}: {prefix}{cell_name}: missing")
        cell = document[cell_name]
        if not isinstance(cell, dict):
            raise SizesError(f"{path}: {prefix}{cell_name}: must be a table")
        unknown = sorted(set(cell) - set(sections))
        if unknown:
            raise SizesError(f"{path}: {prefix}{cell_name}.{unknown[0]}: unknown key")
        for name, keys in sections.items():
            if name not in cell:
                raise SizesError(f"{path}: {prefix}{cell_name}.{name}: missing")
            sizes[name] = _check_table(path, f"{prefix}{cell_name}.{name}.", cell[name], keys)

    _check_mirror(path, sizes)
    sizes[GENERATOR] = _read_generator(path, document, sizes["bias"]["iref_ma"], prefix)
    if STAGE1 in document:
        sizes[STAGE1] = _read_stage1(path, document[STAGE1], prefix)
    return sizes


def read_sizes(path):
    """Read and check a sizes file; return a dict of plain values or raise SizesError.

    The result holds kit, origin and the tables mn, mr, mt, cf and bias
    (the entries below notch_core), lf and cn (below notch), notch_bias
    (its settings and a table for each device) and, when the file has it,
    stage1 (a table for each device and its bias), numbers in um, uA, mA
    and nH as floats.
    """
    path = Path(path)
    return _read_cells(path, _document(path))


def read_sizes_text(text, name):
    """Check the text of a sizes file that is not written yet; name stands for its path in
    messages."""
    try:
        document = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{name}: not valid TOML ({error})") from None
    return _read_cells(name, document)


FIRST_CUT = "first_cut"


def read_first_cut(path):
    """The hand estimate of the notch and its generator in the design file's [first_cut],
    checked as a sizes file is. The bias search starts from it and takes its reference
    branch from it."""
    path = Path(path)
    document = _document(path)
    table = document.get(FIRST_CUT)
    if not isinstance(table, dict):
        raise SizesError(f"{path}: {FIRST_CUT}: missing")
    return _read_cells(path, {"kit": document.get("kit"), **table}, f"{FIRST_CUT}.")


# TCL EXPORT

def layout_params(sizes):
    """Text of build/layout/sizes.tcl, one `set size(...)` a line.

    Each spiral also gets its outer diameter, so that the layout checks what
    the kit drew with the tool's own conversion, and the Cf bank its array from
    cap_array, so that the layout does not choose it again.
    """
    lines = []
    for section, keys in {**SECTIONS, **NOTCH_SECTIONS}.items():
        for name in keys:
            lines.append(f"set size({section}.{name}) {sizes[section][name]}")
        if keys is CAP_KEYS:
            rows, columns, holes = cap_array(sizes[section]["units"])
            lines += [f"set size({section}.rows) {rows}", f"set size({section}.columns) {columns}",
                      f"set size({section}.holes) {cap_holes_text(holes)}"]
        if keys is SPIRAL_KEYS:
            spiral = sizes[section]
            outer = outer_diameter(spiral["d_um"], spiral["w_um"], spiral["s_um"], spiral["turns"])
            lines.append(f"set size({section}.outer_um) {outer:.3f}")
    return "\n".join(lines) + "\n"
