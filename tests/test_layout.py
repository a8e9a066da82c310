import os
import subprocess
from pathlib import Path

import pytest

from hootir.sizes import layout_params, read_sizes

ROOT = Path(__file__).resolve().parent.parent
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"


def draw(tmp_path, sizes_text):
    """Run the generator on one sizes.tcl; return Magic's result and the GDS path."""
    sizes = tmp_path / "sizes.tcl"
    gds = tmp_path / "notch_core.gds"
    if sizes_text is not None:
        sizes.write_text(sizes_text)
    environment = dict(os.environ, NOTCH_SIZES=str(sizes), NOTCH_GDS=str(gds))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC),
                           str(ROOT / "layout" / "notch_core.tcl")],
                          cwd=tmp_path, env=environment, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=300)
    return done, gds


@pytest.fixture(scope="module")
def good_text():
    return layout_params(read_sizes(ROOT / "tests" / "cases" / "sizes_good.toml"))


def test_draws_the_case_sizes(tmp_path, good_text):
    done, gds = draw(tmp_path, good_text)
    assert done.returncode == 0, done.stderr
    assert gds.stat().st_size > 0
    assert "notch_core: 45.000 x 63.150 um" in done.stdout


@pytest.mark.parametrize("edit, message", [
    (("set size(mn.ng) 8\n", ""), "has no size(mn.ng)"),
    (("set size(mt.w_um) 32.0", "set size(mt.w_um) 32u"), "is not of type double"),
    (("set size(cf.units) 4", "set size(cf.units) 3"), "3 units do not fill a square"),
    (("set size(mn.rfmode) 0", "set size(mn.rfmode) 1"), "rfmode 1"),
    (("set size(mr.l_um) 0.5", "size(mr.l_um) 0.5"), "cannot read"),
])
def test_bad_sizes_stop_without_gds(tmp_path, good_text, edit, message):
    old, new = edit
    assert old in good_text
    done, gds = draw(tmp_path, good_text.replace(old, new, 1))
    assert done.returncode != 0
    assert message in done.stderr
    assert not gds.exists()


def test_missing_sizes_stop_without_gds(tmp_path):
    done, gds = draw(tmp_path, None)
    assert done.returncode != 0
    assert "cannot read" in done.stderr
    assert not gds.exists()
