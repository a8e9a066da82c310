import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hootir import bias_search, spiral_capacitance, tables  # noqa: E402

JOBS = int(sys.argv[1]) if len(sys.argv) > 1 else 1


def least_rejection(judgement):
    return min(judgement.rejection_db.values()) if judgement.rejection_db else float("-inf")


search, grid = bias_search.build(ROOT / "design" / "irlna.toml",
                                 tables.Tables(ROOT / "build" / "tables"),
                                 ROOT / "signoff" / "irlna.limits.toml",
                                 spiral_capacitance.load(ROOT / "models" / "spiral_capacitance.toml"))
reference = search.judge(bias_search.baseline(search, grid))
judgements = bias_search.costed(bias_search.judge_all(search, grid, JOBS), reference)

# LAWS
print("| Law | slow_hot / tt | fast_cold / tt | Passing | Least cost of a pass (dB) | "
      "Best least rejection (dB) |\n|---|---|---|---|---|---|")
for law in grid.laws:
    own = [judgement for judgement in judgements if judgement.levers.law == law]
    passing = [judgement for judgement in own if judgement.passed]
    cost = f"{min(j.cost_db for j in passing):.2f}" if passing else "none passes"
    print(f"| {law} | {search.laws[law]['slow_hot']:.3f} | {search.laws[law]['fast_cold']:.3f} | "
          f"{len(passing)} of {len(own)} | {cost} | {max(map(least_rejection, own)):.1f} |")

# LEVERS
print("\n| Lever | Value | Passing | Could not be judged | Ringing within the margin | "
      "Best least rejection (dB) |\n|---|---|---|---|---|---|")
for name in bias_search.GRID_KEYS[1:]:
    for value in getattr(grid, name):
        own = [judgement for judgement in judgements if getattr(judgement.levers, name) == value]
        print(f"| {name} | {value:g} | {sum(j.passed for j in own)} | "
              f"{sum(bool(j.error) for j in own)} | "
              f"{sum(1 for j in own if j.stable and not all(j.stable.values()))} | "
              f"{max(map(least_rejection, own)):.1f} |")

# ERRORS
reasons = {}
for judgement in judgements:
    if judgement.error:
        head = judgement.error.split(":")[0]
        if "cancels" in judgement.error:
            reason = "no current cancels the loss at tt"
        elif head.startswith("If at "):
            reason = f"no current at {head[len('If at '):]} takes the law's reference current"
        elif "centres the null" in head:
            reason = "no width of Mn centres the nulls"
        else:
            reason = head
        reasons[reason] = reasons.get(reason, 0) + 1
print("\n| Why a candidate could not be judged | Count |\n|---|---|")
for reason, count in sorted(reasons.items(), key=lambda item: -item[1]):
    print(f"| {reason} | {count} |")

# COST OF EACH LEVER ABOUT THE PICK
pick = bias_search.least_cost(judgements)
print(f"\nAbout the pick ({bias_search.summary(pick)}), one lever at a time:\n")
print("| Lever | Value | S21 change (dB) | NF change (dB) | Least rejection (dB) | Passes |\n"
      "|---|---|---|---|---|---|")
for name in bias_search.GRID_KEYS[1:]:
    for value in getattr(grid, name):
        if value == getattr(pick.levers, name):
            continue
        other = search.judge(replace(pick.levers, **{name: value}))
        if other.error:
            print(f"| {name} | {value:g} | | | {other.error} | no |")
            continue
        print(f"| {name} | {value:g} | {other.s21_db - pick.s21_db:+.2f} | "
              f"{other.nf_db - pick.nf_db:+.2f} | {least_rejection(other):.1f} | "
              f"{'yes' if other.passed else 'no'} |")
