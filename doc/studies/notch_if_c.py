import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tests"))

import branch_sim  # noqa: E402
from hootir import notch, spiral_capacitance  # noqa: E402
from hootir.sizes import read_sizes  # noqa: E402
from hootir.tables import Tables  # noqa: E402

STEPS = 4  # secant steps on the simulated net real part
TOLERANCE_OHM = 0.002

corners = notch.read_corners(ROOT / "signoff" / "irlna.limits.toml")
model = notch.Notch(Tables(ROOT / "build" / "tables"), read_sizes(ROOT / "design" / "sizes.toml"),
                    corners, spiral_capacitance.load(ROOT / "models" / "spiral_capacitance.toml"))
work = Path(tempfile.mkdtemp(prefix="notch_if_c_"))

print("corner, tool If_c (mA), tool null (MHz), ngspice If_c (mA), ngspice null (MHz), "
      "ngspice real part (ohm), secant steps")
for corner in corners:
    solution = model.solve(notch.Case(corner, 10.0, corner.temp), "vdd")
    window = (solution.f_image_hz - 300e6, solution.f_image_hz + 300e6)

    def simulated(if_a, name):
        return branch_sim.simulate_branch(work / f"{corner.name}_{name}", corner, if_a,
                                          window_hz=window)

    # Secant on the net real part at the simulated null, from the tool's If_c and 3 % below it
    currents = [solution.if_c_a, solution.if_c_a * 0.97]
    runs = [simulated(current, k) for k, current in enumerate(currents)]
    for step in range(STEPS + 1):
        (i0, i1), (r0, r1) = currents[-2:], [run["z_null"].real for run in runs[-2:]]
        if abs(r1) < TOLERANCE_OHM:
            break
        if step == STEPS:
            raise SystemExit(f"{corner.name}: the simulated If_c is not settled in {STEPS} steps")
        currents.append(i1 - r1 * (i1 - i0) / (r1 - r0))
        runs.append(simulated(currents[-1], len(currents)))
    print(f"{corner.name} {solution.if_c_a * 1e3:.4f} {solution.f_image_hz / 1e6:.1f} "
          f"{currents[-1] * 1e3:.4f} {runs[-1]['f_null_hz'] / 1e6:.1f} "
          f"{runs[-1]['z_null'].real:+.4f} {len(currents) - 2}")
