# Draws one spiral with the kit's inductor2 PCell and writes it as a GDS of its own.
import argparse
import os
import re
import sys

import pya

KEYS = ("w_um", "s_um", "d_um", "turns", "outer_um")


def fail(message):
    print(f"inductor2: {message}", file=sys.stderr)
    sys.exit(1)


def read_sizes(path, prefix):
    pattern = re.compile(r"^set size\(([a-z0-9_]+)\.([a-z0-9_]+)\) +(\S+)$")
    values = {}
    try:
        lines = open(path, encoding="utf-8").read().splitlines()
    except OSError as error:
        fail(f"cannot read {path} ({error.strerror})")
    for number, line in enumerate(lines, 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = pattern.match(line)
        if not match:
            fail(f"{path}:{number}: cannot read {line!r}")
        if match.group(1) == prefix:
            values[match.group(2)] = match.group(3)
    spiral = {}
    for key in KEYS:
        if key not in values:
            fail(f"{path} has no size({prefix}.{key})")
        try:
            spiral[key] = float(values[key])
        except ValueError:
            fail(f"{path}: size({prefix}.{key}) = {values[key]} is not a number")
    if spiral["turns"] != int(spiral["turns"]) or spiral["turns"] < 1:
        fail(f"{path}: size({prefix}.turns) = {values['turns']} is not a positive integer")
    return spiral


def kit_library():
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
    # The PCells import cni from the kit's API folder, which is not a package on the path
    sys.path.insert(0, os.path.join(kit, "python", "pycell4klayout-api", "source", "python"))
    sys.path.insert(0, os.path.join(kit, "python"))
    technology = pya.Technology.create_technology("sg13g2")
    technology.load(os.path.join(kit, "tech", "sg13g2.lyt"))
    import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev
    library = pya.Library.library_by_name("SG13_dev")
    if library is None:
        fail("the kit's PCell library SG13_dev did not load")
    return library


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizes", required=True, help="sizes.tcl from hootir layout-params")
    parser.add_argument("--spiral", required=True, help="section of the sizes, such as lf")
    parser.add_argument("--out", required=True, help="GDS to write")
    parser.add_argument("--pins", required=True, help="Tcl file of the pin places, for Magic")
    arguments = parser.parse_args()

    spiral = read_sizes(arguments.sizes, arguments.spiral)
    kit_library()
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(arguments.spiral)
    parameters = {"w": f"{spiral['w_um']:g}u", "s": f"{spiral['s_um']:g}u",
                  "d": f"{spiral['d_um']:g}u", "nr_r": int(spiral["turns"])}
    pcell = layout.create_cell("inductor2", "SG13_dev", parameters)
    if pcell is None:
        fail("the kit's library has no inductor2")

    # The PCell draws the label of its geometry, which the LVS deck reads back
    variant = layout.cell(pcell.cell_index())
    drawn = None
    for shape in variant.each_shape(layout.layer(63, 0)):
        if shape.is_text() and "diameter=" in shape.text.string:
            drawn = float(re.search(r"diameter=([0-9.]+)", shape.text.string).group(1))
    if drawn is None or abs(drawn - spiral["d_um"]) > 0.005:
        fail(f"the PCell drew d = {drawn} um where the sizes ask for {spiral['d_um']:g} um")

    # The label keeps the asked d even where the PCell raised it to its minimum, so the
    # keep-out octagon, 30 um outside the outer turn, is measured against the outer
    # diameter that hootir gives for d. Each turn adds a 10 nm grid step to the
    # PCell's ring pitch.
    top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    keepout = top.dbbox()
    turns = int(spiral["turns"])
    outer = spiral["outer_um"]
    if abs(keepout.width() - (outer + 60.0 + 0.02 * turns)) > 0.011:
        fail(f"the PCell drew a keep-out {keepout.width():.3f} um wide where d = {spiral['d_um']:g} um "
             f"gives {outer + 60.0 + 0.02 * turns:.3f} um")
    # Pins, on TopMetal1 pin (126/2), or TopMetal2 pin (134/2) for one turn
    pins = {}
    for layer in ((126, 2, "m6"), (134, 2, "m7")):
        for shape in variant.each_shape(layout.layer(layer[0], layer[1])):
            box = shape.dbbox()
            pins["la" if box.center().x < 0 else "lb"] = (box, layer[2])
    if sorted(pins) != ["la", "lb"]:
        fail(f"the PCell drew pins {sorted(pins)}, not LA and LB")
    # The drawn geometry, which the project's extraction writes on its inductor2 line
    lines = [f"set spiral(w_um) {spiral['w_um']:g}", f"set spiral(s_um) {spiral['s_um']:g}",
             f"set spiral(d_um) {drawn:g}", f"set spiral(turns) {turns}",
             f"set spiral(outer_um) {outer:.3f}"]
    for name, (box, metal) in sorted(pins.items()):
        lines += [f"set spiral({name}_x) {box.center().x:.3f}",
                  f"set spiral({name}_y) {box.center().y:.3f}"]
    lines += [f"set spiral(pin_width) {pins['la'][0].width():.3f}",
              f"set spiral(pin_metal) {pins['la'][1]}",
              f"set spiral(keepout_width) {top.dbbox().width():.3f}"]
    with open(arguments.pins, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")

    layout.write(arguments.out)
    print(f"inductor2: {arguments.spiral} w {spiral['w_um']:g} s {spiral['s_um']:g} "
          f"d {drawn:g} um, {turns} turns, {keepout.width():.2f} x {keepout.height():.2f} um")


if __name__ == "__main__":
    main()
