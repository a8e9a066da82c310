import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import pya

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech"
sys.path.insert(0, KIT + "/klayout/python")
sys.path.insert(0, KIT + "/klayout/python/pycell4klayout-api/source/python")
technology = pya.Technology.create_technology("sg13g2")
technology.load(KIT + "/klayout/tech/sg13g2.lyt")
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev
from sg13g2_pycell_lib.ihp.utility_functions import inductor_minD  # noqa: E402

GEOMETRIES = [  # width, space, inner, turns
    (8.0, 2.1, 60.0, 1),
    (10.0, 2.1, 150.0, 2),
    (10.0, 2.1, 247.0, 3),
    (6.0, 2.5, 120.0, 4),
    (5.0, 2.1, 100.0, 5),
]
METAL = {(126, 0), (134, 0), (133, 0), (126, 2), (134, 2), (27, 25)}

MAGIC = """\
gds flatglob inductor2*
gds read {gds}
load top
select top cell
flatten flat
load flat
extract style ngspice()
extract do local
extract all
ext2spice cthresh 0
ext2spice -o {spice}
quit -noprompt
"""


def area(region):
    return region.merged().area() * 1e-6


def magic_farad(folder, gds):
    spice = gds.with_suffix(".spice")
    script = folder / (gds.stem + ".tcl")
    script.write_text(MAGIC.format(gds=gds.name, spice=spice.name))
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile",
                    KIT + "/magic/ihp-sg13g2.magicrc", script.name],
                   cwd=folder, check=True, capture_output=True)
    lines = [line for line in spice.read_text().splitlines() if line.startswith("C")]
    if len(lines) != 1:
        raise SystemExit(f"{spice}: expected one capacitor, got {lines}")
    value, unit = re.fullmatch(r"([0-9.eE+-]+)([fp])", lines[0].split()[3]).groups()
    return float(value) * {"f": 1e-15, "p": 1e-12}[unit]


HEADER = """\
# Figures of the kit's inductor2 PCell, drawn through KLayout and extracted by Magic.
# Made in tests/cases with
#   PDK_ROOT=/opt/pdk /opt/eda/bin/python3 inductor_pcell_draw.py > inductor_pcell.toml
# (the python of /opt/eda has the klayout module; magic must be on the PATH).
# Areas are merged per layer. via_overlap is TopMetal1 under TopMetal2 where
# TopVia2 joins them, crossing is where one passes over the other without vias.
# topmetal2_edge is the length of TopMetal2 edges not over TopMetal1.
# magic_cell is the spiral's capacitance to the substrate as the PCell draws it,
# magic_metal the same with only TopMetal1, TopMetal2 and TopVia2 kept.
"""


def describe(folder, width, space, inner, turns):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    params = {"w": f"{width:g}u", "s": f"{space:g}u", "d": f"{inner:.2f}u", "nr_r": turns}
    cell = layout.create_cell("inductor2", "SG13_dev", params)
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
    drawn = folder / f"cell_n{turns}.gds"
    layout.write(str(drawn))

    tm2 = pya.Region(top.begin_shapes_rec(layout.layer(134, 0))).merged()
    tm1 = pya.Region(top.begin_shapes_rec(layout.layer(126, 0))).merged()
    vias = pya.Region(top.begin_shapes_rec(layout.layer(133, 0)))
    both = (tm1 & tm2).merged()
    box = (tm1 + tm2).merged().bbox()
    pins = {}
    for shape in top.begin_shapes_rec(layout.layer(27, 25)):
        if shape.shape().is_text():
            pins[shape.shape().text.string] = shape.shape().text.x * 1e-3

    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in METAL:
            layout.clear_layer(index)
    metal = folder / f"metal_n{turns}.gds"
    layout.write(str(metal))

    print("[[geometry]]")
    print(f"width_um = {width}\nspace_um = {space}\ninner_um = {inner}\nturns = {turns}")
    print(f"min_inner_um = {inductor_minD(width, space, turns, 0.01):.3f}")
    print(f"topmetal2_um2 = {area(tm2):.4f}")
    print(f"topmetal1_um2 = {area(tm1):.4f}")
    print(f"via_overlap_um2 = {area(both.interacting(vias)):.4f}")
    print(f"crossing_um2 = {area(both.not_interacting(vias)):.4f}")
    print(f"topmetal2_edge_um = {(tm2.edges() - tm1).length() * 1e-3:.4f}")
    print(f"topmetal1_edge_um = {tm1.edges().length() * 1e-3:.4f}")
    print(f"bbox_um = [{box.left * 1e-3:.3f}, {box.bottom * 1e-3:.3f}, "
          f"{box.right * 1e-3:.3f}, {box.top * 1e-3:.3f}]")
    print(f"pins_x_um = [{pins['LA']:.3f}, {pins['LB']:.3f}]")
    print(f"magic_cell_f = {magic_farad(folder, drawn):.4e}")
    print(f"magic_metal_f = {magic_farad(folder, metal):.4e}")
    print()


print(HEADER)
with tempfile.TemporaryDirectory(prefix="inductor_pcell_") as name:
    for geometry in GEOMETRIES:
        describe(Path(name), *geometry)
