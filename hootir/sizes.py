import math
import tomllib
from pathlib import Path

from hootir.inductor import outer_diameter

KIT = "ihp-sg13g2"
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
MIRROR_TOLERANCE = 0.01  # relative, on If / Iref against the width ratio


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


def _square_count(value):
    return _positive_integer(value) and math.isqrt(value) ** 2 == value


def _model(value):
    return value in MODELS


def _rfmode(value):
    return isinstance(value, int) and not isinstance(value, bool) and value in (0, 1)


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
    # The bank is common-centroid in a square ring of dummies, as the layout draws it
    "units": (_square_count, "a square count (1, 4, 9, 16 ...)"),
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
}

TOP_KEYS = {
    "kit": (_text, "a string"),
    "origin": (_text, "a string"),
}

SECTIONS = {"mn": TRANSISTOR_KEYS, "mr": TRANSISTOR_KEYS, "mt": TRANSISTOR_KEYS,
            "cf": CAP_KEYS, "bias": BIAS_KEYS}

NOTCH_SECTIONS = {"lf": SPIRAL_KEYS, "cn": PLATE_KEYS}

CELLS = {"notch_core": SECTIONS, "notch": NOTCH_SECTIONS}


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


# READER

def finger_um(transistor):
    return transistor["w_um"] / transistor["ng"]


def cap_array(units):
    """Rows and columns of the Cf array."""
    side = math.isqrt(units)
    return side, side


def cap_dummies(units):
    """Dummy units in the ring around the Cf array; (n + 2)^2 - n^2 for n x n units."""
    rows, columns = cap_array(units)
    return (rows + 2) * (columns + 2) - rows * columns


def read_sizes(path):
    """Read and check a sizes file; return a dict of plain values or raise SizesError.

    The result holds kit, origin and the tables mn, mr, mt, cf and bias
    (the entries below notch_core) and lf and cn (below notch), numbers in
    um, mA and nH as floats.
    """
    path = Path(path)
    try:
        document = tomllib.loads(path.read_text(encoding="utf-8"))
    except OSError as error:
        raise SizesError(f"{path}: cannot be read ({error.strerror or error})") from None
    except UnicodeDecodeError:
        raise SizesError(f"{path}: is not UTF-8 text") from None
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: not valid TOML ({error})") from None

    sizes = _check_table(path, "", document, TOP_KEYS, tables=tuple(CELLS))
    if sizes["kit"] != KIT:
        raise SizesError(f"{path}: kit: must be {KIT!r}, got {sizes['kit']!r}")

    for cell_name, sections in CELLS.items():
        if cell_name not in document:
            raise SizesError(f"{path}: {cell_name}: missing")
        cell = document[cell_name]
        if not isinstance(cell, dict):
            raise SizesError(f"{path}: {cell_name}: must be a table")
        unknown = sorted(set(cell) - set(sections))
        if unknown:
            raise SizesError(f"{path}: {cell_name}.{unknown[0]}: unknown key")
        for name, keys in sections.items():
            if name not in cell:
                raise SizesError(f"{path}: {cell_name}.{name}: missing")
            sizes[name] = _check_table(path, f"{cell_name}.{name}.", cell[name], keys)

    _check_mirror(path, sizes)
    return sizes


# TCL EXPORT

def layout_params(sizes):
    """Text of build/layout/sizes.tcl, one `set size(...)` a line.

    Each spiral also gets its outer diameter, so that the layout checks what
    the kit drew with the tool's own conversion.
    """
    lines = []
    for section, keys in {**SECTIONS, **NOTCH_SECTIONS}.items():
        for name in keys:
            lines.append(f"set size({section}.{name}) {sizes[section][name]}")
        if keys is SPIRAL_KEYS:
            spiral = sizes[section]
            outer = outer_diameter(spiral["d_um"], spiral["w_um"], spiral["s_um"], spiral["turns"])
            lines.append(f"set size({section}.outer_um) {outer:.3f}")
    return "\n".join(lines) + "\n"
