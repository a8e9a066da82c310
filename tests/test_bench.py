import re
from pathlib import Path

import pytest

from hootir.sizes import read_sizes
from hootir.form import parse_number

ROOT = Path(__file__).resolve().parent.parent


def bench_value(schematic, name):
    """Value of one element of an xschem testbench, as written in its value attribute."""
    found = re.findall(rf"\{{name={re.escape(name)} value=(\S+?)[ }}]", schematic)
    if len(found) != 1:
        raise ValueError(f"{name}: found {len(found)} elements in the testbench")
    return found[0]


@pytest.mark.parametrize("bench", ["tb_core", "tb_zin"])
def test_bench_reference_follows_sizes(bench):
    sizes = read_sizes(ROOT / "design" / "sizes.toml")
    schematic = (ROOT / "xschem" / f"{bench}.sch").read_text()
    iref_ma = parse_number(bench_value(schematic, "Iref")) * 1e3
    assert iref_ma == pytest.approx(sizes["bias"]["iref_ma"], rel=1e-9)


def test_bench_value_refuses_missing_element():
    with pytest.raises(ValueError):
        bench_value("C {devices/isource.sym} 0 0 0 0 {name=Iin value=1m}", "Iref")
