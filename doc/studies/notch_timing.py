import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hootir import bias_search, spiral_capacitance, tables  # noqa: E402
from hootir.sizes import read_sizes  # noqa: E402


def timed(command):
    start = time.perf_counter()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise SystemExit(f"{' '.join(command)} failed:\n{result.stderr}")
    return time.perf_counter() - start


def main():
    rows = [("`hootir notch` (three corners, Q 7, 10 and 14)",
             timed([str(ROOT / ".venv" / "bin" / "hootir"), "notch"])),
            ("`signoff sim signoff/irlna.toml zin` (three corners)",
             timed(["signoff", "sim", "signoff/irlna.toml", "zin"]))]

    search, _ = bias_search.build(ROOT / "design" / "irlna.toml",
                                  read_sizes(ROOT / "design" / "sizes.toml"),
                                  tables.Tables(ROOT / "build" / "tables"),
                                  ROOT / "signoff" / "irlna.limits.toml",
                                  spiral_capacitance.load(ROOT / "models" / "spiral_capacitance.toml"))
    levers = bias_search.Levers("cgm_rppd", 0.0, 15.0, 0.0, 1.0, 2.0, 2.0)
    start = time.perf_counter()
    search.centred(levers)
    rows.append(("centring of one branch (Mn and Cf), three corners", time.perf_counter() - start))
    start = time.perf_counter()
    judgement = search.judge(levers)
    rows.append(("judgement of one centred candidate, three corners", time.perf_counter() - start))
    if judgement.error:
        raise SystemExit(judgement.error)

    print("| Run | Time (s) |\n|---|---|")
    for name, seconds in rows:
        print(f"| {name} | {seconds:.2f} |")


if __name__ == "__main__":
    main()
