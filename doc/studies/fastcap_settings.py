"""FastCap2's settings against the capacitance of a one-turn spiral of d 60 um.

Run from the repository root: .venv/bin/python doc/studies/fastcap_settings.py
"""
from hootir import capacitance, inductor, stack

SPIRAL = inductor.Spiral(10.0, 2.1, 60.0, 1)
KIT = stack.read_itf(stack.kit_itf())
rule = capacitance.partitioning_depth


def solve(depth=None, order=capacitance.EXPANSION_ORDER, margin=capacitance.MARGIN):
    capacitance.partitioning_depth = (lambda shapes, top: depth) if depth else rule
    capacitance.EXPANSION_ORDER = order
    capacitance.MARGIN = margin
    return capacitance.solve(inductor.segments(SPIRAL), KIT)


if __name__ == "__main__":
    base = solve()
    print(f"stated settings: {base.capacitance_f * 1e15:.3f} fF at depth {base.depth}")
    cases = [("depth", {"depth": depth}) for depth in (5, 6, 7, 8)]
    cases += [("expansion order", {"order": 6}), ("margin", {"margin": 4.0})]
    for name, change in cases:
        result = solve(**change)
        print(f"{name} {next(iter(change.values()))}: {result.capacitance_f * 1e15:.3f} fF "
              f"({result.capacitance_f / base.capacitance_f - 1:+.3%})")
