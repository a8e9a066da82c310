import numpy as np
import pytest

from hootir import drawn
from hootir.drawn import DrawnError

OUTPUT = "Circuit: drawn notch\nif_ma = 9.385e-01\n\ndrawn_zin: done\n"


def write_sweep(path, f_hz, z):
    path.write_text("".join(f" {f:.8e} {v.real:.8e} {v.imag:.8e} \n" for f, v in zip(f_hz, z)))


def branch(f_hz, f0=4.25e9, r=1.5, l=1.5e-9):
    """A series R, L, C branch with its resonance at f0."""
    w = 2 * np.pi * f_hz
    c = 1 / ((2 * np.pi * f0) ** 2 * l)
    return r + 1j * (w * l - 1 / (w * c))


# READING

def test_the_current_is_read_once():
    assert drawn.read_current(OUTPUT, "run") == pytest.approx(0.9385e-3)


@pytest.mark.parametrize("output, message", [
    ("drawn_zin: done\n", "printed if_ma 0 times"),
    ("if_ma = 1\nif_ma = 1\ndrawn_zin: done\n", "printed if_ma 2 times"),
    ("if_ma = 9.1e-01x\ndrawn_zin: done\n", "is not a number"),
    ("if_ma = nan\ndrawn_zin: done\n", "is nan"),
    ("if_ma = 0.000000e+00\ndrawn_zin: done\n", "no tail current"),
    ("if_ma = 9.385e-01\n", "did not reach its end"),
])
def test_a_missing_or_garbled_current_fails(output, message):
    with pytest.raises(DrawnError, match=message):
        drawn.read_current(output, "run")


def test_the_null_of_a_known_branch(tmp_path):
    f = np.arange(3.5e9, 8.0e9 + 1, 1e6)
    write_sweep(tmp_path / "zin.dat", f, branch(f, 4.2503e9, 1.5))
    f_hz, r_ohm = drawn.null(*drawn.read_sweep(tmp_path / "zin.dat"))
    assert f_hz == pytest.approx(4.2503e9, abs=0.02e6)
    assert r_ohm == pytest.approx(1.5, abs=1e-6)


def test_a_null_at_an_end_of_the_sweep_fails():
    f = np.arange(4.3e9, 5e9, 1e6)
    with pytest.raises(DrawnError, match="at an end"):
        drawn.null(f, branch(f))


@pytest.mark.parametrize("text, message", [
    (" 3.5e9 1.0 \n 3.6e9 1.0 2.0\n 3.7e9 1.0 2.0\n", "a row is frequency"),
    (" 3.5e9 1.0 2.0\n 3.6e9 x 2.0\n 3.7e9 1.0 2.0\n", "is not a number"),
    (" 3.5e9 1.0 2.0\n 3.6e9 1.0 2.0\n", "too few"),
    (" 3.5e9 1.0 2.0\n 3.4e9 1.0 2.0\n 3.7e9 1.0 2.0\n", "do not rise"),
    ("", "too few"),
])
def test_a_garbled_sweep_fails(tmp_path, text, message):
    (tmp_path / "zin.dat").write_text(text)
    with pytest.raises(DrawnError, match=message):
        drawn.read_sweep(tmp_path / "zin.dat")


def test_a_missing_sweep_fails(tmp_path):
    with pytest.raises(DrawnError, match="cannot be read"):
        drawn.read_sweep(tmp_path / "zin.dat")


def test_a_measurement_needs_both_files(tmp_path):
    f = np.arange(3.5e9, 8.0e9 + 1, 1e6)
    write_sweep(tmp_path / "zin.dat", f, branch(f))
    found = drawn.measurement(tmp_path, OUTPUT)
    assert found.f_hz == pytest.approx(4.25e9, abs=0.02e6)
    assert found.if_a == pytest.approx(0.9385e-3)
    (tmp_path / "zin.dat").unlink()
    with pytest.raises(DrawnError):
        drawn.measurement(tmp_path, OUTPUT)


# DECK

def test_setting_pins():
    assert drawn.setting_pins(4) == "vdd 0 0"
    assert drawn.setting_pins(7) == "vdd vdd vdd"
    assert drawn.setting_pins(1) == "0 0 vdd"
    for bad in (-1, 8, 4.0):
        with pytest.raises(DrawnError):
            drawn.setting_pins(bad)


def test_a_build_without_its_views_fails(tmp_path, monkeypatch):
    class Done:
        returncode = 0
        stdout = stderr = ""

    monkeypatch.setattr(drawn.subprocess, "run", lambda *arguments, **options: Done())
    with pytest.raises(DrawnError, match="left no notch.spice"):
        drawn.build(tmp_path / "round_1", "kit = 'ihp-sg13g2'\n")


def test_a_failed_build_fails(tmp_path, monkeypatch):
    class Done:
        returncode = 2
        stdout = "magic: notch: the M5 link to the plane would run below the plane\n"
        stderr = ""

    monkeypatch.setattr(drawn.subprocess, "run", lambda *arguments, **options: Done())
    with pytest.raises(DrawnError, match="M5 link"):
        drawn.build(tmp_path / "round_1", "kit = 'ihp-sg13g2'\n")
