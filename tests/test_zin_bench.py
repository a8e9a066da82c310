import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# A series R, L, C branch with a shunt C at node x, in place of the notch
BRANCH = {"r": 3.0, "l": 5e-9, "c": 281e-15, "shunt": 500e-15}


def control_script():
    """The .control block of the zin testbench, as xschem would write it."""
    text = (ROOT / "xschem" / "tb_zin.sch").read_text()
    found = re.search(r"(\.control\n.*?\n\.endc)", text, re.S)
    assert found, "xschem/tb_zin.sch holds no .control block"
    return found.group(1)


def run_bench(folder, branch):
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    deck = folder / "zin.sp"
    deck.write_text(f"""zin bench on a known branch
Vdd vdd 0 1.2
Vsense vdd vdut 0
Rload vdut 0 1k
Lbias vdut x 1
Iin 0 x dc 0 ac 1
Lb x a {branch['l']}
Rb a b {branch['r']}
Cb b 0 {branch['c']}
Cp x 0 {branch['shunt']}
{control_script()}
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                          text=True, timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    figures = dict(re.findall(r"^(f_zero_mhz|r_zero_ohm|f_pole_mhz) = (\S+)$", done.stdout, re.M))
    return done, {name: float(value) for name, value in figures.items()}


def hand_figures(branch):
    """Null, its real part and the pole of the same network on a 1 kHz grid."""
    f = np.arange(3.5e9, 8.0e9, 1e3)
    w = 2 * math.pi * f
    series = branch["r"] + 1j * w * branch["l"] + 1 / (1j * w * branch["c"])
    shunt = 1 / (1j * w * branch["shunt"]) * (1j * w * 1.0) / (1 / (1j * w * branch["shunt"]) + 1j * w)
    z = series * shunt / (series + shunt)
    zero, pole = np.argmin(abs(z)), np.argmax(abs(z))
    return {"f_zero_mhz": f[zero] / 1e6, "r_zero_ohm": z[zero].real, "f_pole_mhz": f[pole] / 1e6}


def test_figures_against_hand_values(tmp_path):
    done, figures = run_bench(tmp_path, BRANCH)
    assert done.returncode == 0, done.stdout[-500:]
    hand = hand_figures(BRANCH)
    print("zin bench", figures, "hand", hand)
    assert figures["f_zero_mhz"] == pytest.approx(hand["f_zero_mhz"], abs=0.05)
    assert figures["r_zero_ohm"] == pytest.approx(hand["r_zero_ohm"], abs=0.02)
    assert figures["f_pole_mhz"] == pytest.approx(hand["f_pole_mhz"], abs=0.5)


@pytest.mark.parametrize("change, missing, kept", [
    # Null near 3.2 GHz: the least |Z| sits on the first point of the sweep
    ({"c": 490e-15}, "f_zero_mhz", "f_pole_mhz"),
    # Pole above 8 GHz: the greatest |Z| sits on the last point
    ({"shunt": 60e-15}, "f_pole_mhz", "f_zero_mhz"),
])
def test_extreme_at_an_end_of_the_sweep_is_not_printed(tmp_path, change, missing, kept):
    done, figures = run_bench(tmp_path, dict(BRANCH, **change))
    assert done.returncode == 0, done.stdout[-500:]
    assert missing not in figures
    assert figures[kept] == pytest.approx(hand_figures(dict(BRANCH, **change))[kept], abs=0.5)


def test_null_just_inside_the_sweep(tmp_path):
    branch = dict(BRANCH, c=400e-15)  # null near 3.56 GHz
    done, figures = run_bench(tmp_path, branch)
    hand = hand_figures(branch)
    assert hand["f_zero_mhz"] < 3600
    assert figures["f_zero_mhz"] == pytest.approx(hand["f_zero_mhz"], abs=0.05)
