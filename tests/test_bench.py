from pathlib import Path

import pytest

from hootir.drawn import setting_pins
from hootir.sizes import read_sizes

ROOT = Path(__file__).resolve().parent.parent


def generator_line(deck):
    """The one instance of notch_bias in a netlisted bench, as its words."""
    found = [line.split() for line in deck.splitlines()
             if line.split()[-1:] == ["notch_bias"] and line[:1].lower() == "x"]
    if len(found) != 1:
        raise ValueError(f"found {len(found)} instances of notch_bias in the bench")
    return found[0]


def setting_of(words):
    """The setting that the nset pins of an instance line select."""
    levels = {"vdd": 1, "gnd": 0, "0": 0}
    pins = [word.lower() for word in words[1:4]]
    if any(pin not in levels for pin in pins):
        raise ValueError(f"nset pins {pins} are not tied to vdd or ground")
    return sum(levels[pin] << (2 - k) for k, pin in enumerate(pins))


@pytest.mark.parametrize("bench", ["tb_core", "tb_zin"])
def test_bench_runs_at_the_nominal_setting(bench):
    sizes = read_sizes(ROOT / "design" / "sizes.toml")
    deck = (ROOT / "build" / "benches" / f"{bench}.spice").read_text()
    words = generator_line(deck)
    assert setting_of(words) == sizes["notch_bias"]["nominal"]
    assert words[4] == "inotch"


def test_setting_pins_and_setting_agree():
    for setting in range(8):
        words = ["xbias", *setting_pins(setting).replace("0", "GND").split(), "inotch"]
        assert setting_of(words) == setting
    assert setting_pins(4) == "vdd 0 0"


@pytest.mark.parametrize("deck, message", [
    ("Vdd vdd 0 1.2\n", "found 0 instances"),
    ("xa vdd 0 0 inotch vdd 0 notch_bias\nxb vdd 0 0 inotch vdd 0 notch_bias\n", "found 2"),
])
def test_a_bench_without_one_generator_fails(deck, message):
    with pytest.raises(ValueError, match=message):
        generator_line(deck)


def test_a_floating_setting_pin_fails():
    with pytest.raises(ValueError, match="not tied"):
        setting_of(["xbias", "vdd", "net1", "GND", "inotch", "vdd", "GND", "notch_bias"])
