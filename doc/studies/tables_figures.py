import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tests"))

from hootir.tables import Tables  # noqa: E402
from test_tables import device_deck, run_deck  # noqa: E402

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
tables = Tables(ROOT / "build" / "tables")
work = Path(tempfile.mkdtemp(prefix="tables_figures_"))


def deck(name, model, l_um, vgs, vds, vsb):
    return run_deck("one_device.sp", work / name, **device_deck(model, l_um, vgs, vds, vsb))


def error(table, direct):
    return f"{100 * (table / direct - 1):+.3f} %"


# R1 POINT
point = tables.point("tt", NMOS, 0.13, 0.6, 0.0, vgs=0.55)
printed = deck("r1", NMOS, 0.13, 0.55, 0.6, 0.0)
noise = run_deck("one_device_noise.sp", work / "noise", **device_deck(NMOS, 0.13, 0.55, 0.6, 0.0))
print(f"R1 point: cgg {point['cgg'] * 1e15:.3f} fF, deck {printed['cgg_ac'] * 1e15:.3f} fF, "
      f"operating point {printed['cgg_op'] * 1e15:.3f} fF")
print(f"R1 point: fT {point['ft'] / 1e9:.2f} GHz, rg {point['rg']:.3f} ohm against "
      f"{printed['rg_ac']:.3f} ohm from Re(Ygg) at 5 GHz")
print(f"R1 point: sid {point['sid']:.4g} A^2/Hz against {noise['sid_noise']:.4g} from .noise at 1 GHz")

# R7
high = tables.point("tt", NMOS, 0.13, 1.2, 0.0, vgs=0.6)["id"]
low = tables.point("tt", NMOS, 0.13, 0.5, 0.0, vgs=0.6)["id"]
direct_high = deck("r7high", NMOS, 0.13, 0.6, 1.2, 0.0)["id_op"]
direct_low = deck("r7low", NMOS, 0.13, 0.6, 0.5, 0.0)["id_op"]
print(f"R7: Id(1.2 V) / Id(0.5 V) at Vgs 0.6 V, L 0.13 um: table {high / low:.4f}, "
      f"direct {direct_high / direct_low:.4f}")

# GM/ID INDEX ON AND OFF THE GRID
for model in (NMOS, PMOS):
    for l_um, vds, vsb in ((0.5, 0.6, 0.0), (0.6, 0.62, 0.3)):
        point = tables.point("tt", model, l_um, vds, vsb, gm_id=12.0)
        printed = deck(f"{model}{l_um}", model, l_um, point["vgs"], vds, vsb)
        print(f"{model} L {l_um} Vds {vds} Vsb {vsb} at gm/ID 12: Vgs {point['vgs']:.4f}, "
              f"direct gm/ID {printed['gm_op'] / printed['id_op']:.3f}, "
              f"id {error(point['id'], printed['id_op'])}, cgg {error(point['cgg'], printed['cgg_ac'])}")

# CORNERS AT 15 UA/UM
print("corner, gm/ID (1/V), Cgg/W (fF/um), fT (GHz) of sg13_lv_nmos at L 0.13 um, Vds 0.6 V, 15 uA/um")
for corner in ("tt", "slow_hot", "fast_cold", "sf", "fs"):
    point = tables.point(corner, NMOS, 0.13, 0.6, 0.0, id_w=15e-6)
    print(f"{corner} {point['gm_id']:.2f} {point['cgg'] / point['w_um'] * 1e15:.3f} "
          f"{point['ft'] / 1e9:.1f}")
print("peak fT (GHz) at Vds 0.6 V, tt:", ", ".join(
    f"{model} L {l_um}: {tables.corner('tt').curve(model, l_um, 0.6, 0.0).peak_ft()[1] / 1e9:.1f}"
    for model in (NMOS, PMOS) for l_um in (0.13, 0.5, 1.0)))
print("table sizes (MB):", ", ".join(
    f"{path.stem} {path.stat().st_size / 1e6:.1f}" for path in sorted((ROOT / "build" / "tables").glob("*.npz"))))
