import math
import re

import numpy as np
import pytest

from hootir.network import BOLTZMANN, Network, NetworkError, device_matrices
from hootir.tables import CAPACITANCES


def _device(gm=0.0, gds=0.0, **capacitances):
    point = {name: 0.0 for name in CAPACITANCES}
    point.update(capacitances)
    point.update({"gm": gm, "gds": gds, "gmb": 0.0, "rg": 0.0, "sid": 0.0, "sig": 0.0,
                  "cigid": 0.0})
    return point


# POLES

def test_parallel_rlc_poles_match_the_quadratic():
    net = Network()
    net.capacitor("c", "a", "0", 1e-12)
    net.inductor("l", "a", "0", 2e-9, 3.0)
    net.resistor("r", "a", "0", 500.0)
    # s^2 LC + s (L/R + RC) + (1 + r/R) = 0 over the series loss r and the shunt R
    l_h, c_f, r, shunt = 2e-9, 1e-12, 3.0, 500.0
    expected = np.roots([l_h * c_f, l_h / shunt + r * c_f, 1 + r / shunt])
    found = net.poles()
    assert sorted(found.imag) == pytest.approx(sorted(expected.imag), rel=1e-9)
    assert found.real == pytest.approx(expected.real, rel=1e-9)
    assert np.all(found.real < 0)


def test_a_negative_conductance_gives_a_pole_in_the_right_half_plane():
    # A transistor with its gate on its drain and source grounded is a conductance gm;
    # with the gate on the source side it shows -gm at the drain
    net = Network()
    net.capacitor("c", "a", "0", 1e-12)
    net.inductor("l", "a", "0", 2e-9, 0.0)
    net.resistor("r", "a", "0", 1000.0)
    net.mos("m", _device(gm=-2e-3), "a", "a", "0", "0")
    growth = net.poles()[0]
    # sigma = (gm - 1/R) / 2C with gm 2 mS of negative sense against 1 mS of loss
    assert growth.real == pytest.approx((2e-3 - 1e-3) / (2 * 1e-12), rel=1e-6)


def test_poles_are_sorted_by_falling_real_part():
    net = Network()
    for name, r in (("a", 100.0), ("b", 1000.0)):
        net.capacitor(f"c{name}", name, "0", 1e-12)
        net.resistor(f"r{name}", name, "0", r)
    found = net.poles()
    assert found.real == pytest.approx([-1 / (1000.0 * 1e-12), -1 / (100.0 * 1e-12)])


# AC AND NOISE

def test_rc_noise_is_4ktr_through_the_low_pass():
    net = Network()
    net.resistor("r", "a", "0", 1000.0, temp_c=27.0)
    net.capacitor("c", "a", "0", 1e-12)
    f = 100e6
    powers = net.output_noise(f, net.voltage_weights(f, "a"))
    expected = 4 * BOLTZMANN * 300.15 * 1000.0 / (1 + (2 * math.pi * f * 1e-9) ** 2)
    assert powers["r"][0] == pytest.approx(expected, rel=1e-9)


def test_series_loss_of_an_inductor_is_a_noise_voltage_in_its_branch():
    net = Network()
    net.inductor("l", "a", "0", 1e-9, 5.0, temp_c=27.0)
    net.capacitor("c", "a", "0", 1e-12)
    f = 3e9
    w = 2 * math.pi * f
    powers = net.output_noise(f, net.voltage_weights(f, "a"))
    divider = abs((1 / (1j * w * 1e-12)) / (5.0 + 1j * w * 1e-9 + 1 / (1j * w * 1e-12)))
    assert powers["l"][0] == pytest.approx(4 * BOLTZMANN * 300.15 * 5.0 * divider ** 2, rel=1e-9)


def test_gate_noise_is_correlated_with_the_drain_noise():
    # A bare channel with a capacitor on its gate and a resistor on its drain. One unit source
    # puts -j sqrt(S_ig) into the gate and j 0.5 sqrt(S_ig) - cigid sqrt(sid) into the drain,
    # so the sum of both voltages holds the cross term in its real part.
    sid, sig, cigid, c_f, r_ohm = 1e-22, 1e-39, 0.4, 50e-15, 100.0
    point = _device()
    point.update(sid=sid, sig=sig, cigid=cigid)
    net = Network()
    net.capacitor("cg", "g", "0", c_f)
    net.resistor("rd", "d", "0", r_ohm)
    net.mos("m", point, "d", "g", "0", "0", temp_c=27.0)
    f = np.array([2e9, 5e9])
    w = 2 * math.pi * f
    powers = net.output_noise(f, net.voltage_weights(f, "g") + net.voltage_weights(f, "d"))
    induced = np.sqrt(sig) * f / 1e3
    expected = ((induced / (w * c_f) + cigid * np.sqrt(sid) * r_ohm) ** 2
                + (0.5 * induced * r_ohm) ** 2 + sid * (1 - cigid ** 2) * r_ohm ** 2)
    assert powers["m"] == pytest.approx(expected, rel=1e-9)


def test_without_gate_noise_the_drain_keeps_all_of_sid():
    point = _device()
    point.update(sid=1e-22, sig=0.0, cigid=0.5)
    net = Network()
    net.resistor("rd", "d", "0", 100.0)
    net.resistor("rg", "g", "0", 50.0)
    net.mos("m", point, "d", "g", "0", "0", temp_c=27.0)
    f = [5e9]
    assert net.output_noise(f, net.voltage_weights(f, "d"))["m"][0] == pytest.approx(
        1e-22 * 100.0 ** 2, rel=1e-12)
    assert net.output_noise(f, net.voltage_weights(f, "g"))["m"][0] == 0.0


@pytest.mark.parametrize("name, value", [("sig", 0.0), ("cigid", 0.0), ("cigid", 1.0)])
def test_channel_noise_at_its_limits(name, value):
    point = _device()
    point[name] = value
    Network().mos("m", point, "d", "g", "0", "0", temp_c=27.0)


@pytest.mark.parametrize("name, value, message", [
    ("sig", None, "m: sig must be a finite number at least 0, got None"),
    ("sig", -1e-45, "m: sig must be a finite number at least 0"),
    ("sig", math.nan, "m: sig must be a finite number at least 0"),
    ("cigid", None, "m: cigid must be a finite number at least 0, got None"),
    ("cigid", -1e-9, "m: cigid must be a finite number at least 0"),
    ("cigid", 1.0 + 1e-9, "m: cigid must be at most 1"),
    ("sid", -1e-30, "m: sid must be a finite number at least 0"),
])
def test_a_noisy_transistor_needs_its_channel_noise(name, value, message):
    point = _device()
    if value is None:
        del point[name]
    else:
        point[name] = value
    with pytest.raises(NetworkError, match=re.escape(message)):
        Network().mos("m", point, "d", "g", "0", "0", temp_c=27.0)
    # A noiseless transistor does not read them
    Network().mos("m", point, "d", "g", "0", "0")


def test_drain_weights_give_gm_times_the_gate_voltage():
    net = Network()
    net.resistor("rg", "g", "0", 100.0)
    net.resistor("rd", "d", "0", 200.0)
    net.mos("m", _device(gm=10e-3), "d", "g", "0", "0")
    f = [1e6]
    solution = net.solve(f, {"g": 1e-3})
    current = np.sum(net.drain_weights(f, "m") * solution, axis=1)
    assert current[0] == pytest.approx(10e-3 * 0.1, rel=1e-9)
    drain = np.sum(net.voltage_weights(f, "d") * solution, axis=1)
    assert drain[0] == pytest.approx(-200.0 * 10e-3 * 0.1, rel=1e-9)


def test_device_matrices_keep_the_sign_of_every_entry():
    conductance, capacitance = device_matrices(_device(gm=2.0, gds=0.5, cgg=3.0, cgd=1.0))
    # terminals in the order g, d, s, b
    assert capacitance[0, 0] == 3.0 and capacitance[0, 1] == -1.0
    assert conductance[1, 0] == 2.0 and conductance[2, 0] == -2.0
    assert conductance[1, 2] == -2.5


# ERRORS

@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, math.inf, "1k", None])
def test_a_resistor_needs_a_finite_positive_value(value):
    with pytest.raises(NetworkError, match="r_ohm"):
        Network().resistor("r", "a", "0", value)


def test_unknown_nodes_and_transistors_fail():
    net = Network()
    net.resistor("r", "a", "0", 1.0)
    with pytest.raises(NetworkError, match="no node 'b'"):
        net.solve(1e9, {"b": 1.0})
    with pytest.raises(NetworkError, match="no transistor"):
        net.drain_weights(1e9, "m")


def test_a_branch_name_is_taken_once():
    net = Network()
    net.inductor("l", "a", "0", 1e-9)
    with pytest.raises(NetworkError, match="two branches"):
        net.inductor("l", "b", "0", 1e-9)


def test_a_floating_node_is_a_singular_network():
    net = Network()
    net.capacitor("c", "a", "b", 1e-12)
    with pytest.raises(NetworkError, match="singular"):
        net.solve(0.0, {"a": 1.0})
