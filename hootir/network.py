import math
from dataclasses import dataclass

import numpy as np
from scipy.linalg import eig

from hootir.tables import TERMINALS, gate_noise

BOLTZMANN = 1.380649e-23
GROUND = "0"
POLE_LIMIT_RAD_S = 2 * math.pi * 1e13  # eigenvalues beyond this are the infinite ones of a singular C


class NetworkError(Exception):
    """A network that cannot be built or solved: an unknown node, a bad value, a singular matrix."""


def _value(name, value, low=0.0, strict=True):
    if not (isinstance(value, (int, float)) and math.isfinite(value)
            and (value > low if strict else value >= low)):
        bound = "greater than" if strict else "at least"
        raise NetworkError(f"{name} must be a finite number {bound} {low:g}, got {value!r}")
    return float(value)


def device_matrices(point):
    """Conductance and capacitance matrices over g, d, s, b of one operating point.

    The current into each terminal is (G + j w C) v, with Cij = -Im(Yij) / w in the table.
    """
    capacitance = np.empty((4, 4))
    for i, row in enumerate(TERMINALS):
        for j, column in enumerate(TERMINALS):
            value = point[f"c{row}{column}"]
            capacitance[i, j] = value if i == j else -value
    drain, gate, source, bulk = (TERMINALS.index(name) for name in "dgsb")
    conductance = np.zeros((4, 4))
    conductance[drain, gate] = point["gm"]
    conductance[drain, drain] = point["gds"]
    conductance[drain, bulk] = point["gmb"]
    conductance[drain, source] = -(point["gm"] + point["gds"] + point["gmb"])
    conductance[source] = -conductance[drain]
    return conductance, capacitance


@dataclass(frozen=True)
class Noise:
    """A white noise source: currents into nodes, or a voltage in a branch row.

    Each row takes the source times its weight plus f times its rising weight, so that one
    source can drive correlated currents of any phase.
    """
    name: str
    rows: tuple  # (row, weight) pairs of the unknowns it drives
    density: float  # A^2/Hz or V^2/Hz
    rising: tuple = ()  # (row, weight per Hz) pairs


def _channel_noise(name, point):
    """sid and cigid of a point that also holds sig, each checked."""
    for key in ("sid", "sig", "cigid"):
        _value(f"{name}: {key}", point.get(key), strict=False)
    if point["cigid"] > 1:
        raise NetworkError(f"{name}: cigid must be at most 1, got {point['cigid']!r}")
    return float(point["sid"]), float(point["cigid"])


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple  # unknown index of g, d, s, b, None at ground
    conductance: np.ndarray
    capacitance: np.ndarray


class Network:
    """A linear network in modified nodal form, G x + s C x = b.

    The unknowns are the node voltages and the current of every inductor.
    """

    def __init__(self):
        self.names = []
        self.index = {}
        self.stamps = []  # (row, column, conductance, capacitance)
        self.noise = []
        self.devices = {}
        self.branches = {}

    # NODES

    def node(self, name):
        if name == GROUND:
            return None
        if name not in self.index:
            self.index[name] = len(self.names)
            self.names.append(name)
        return self.index[name]

    def _admittance(self, a, b, conductance, capacitance):
        i, j = self.node(a), self.node(b)
        for row, column, sign in ((i, i, 1), (j, j, 1), (i, j, -1), (j, i, -1)):
            if row is not None and column is not None:
                self.stamps.append((row, column, sign * conductance, sign * capacitance))

    # ELEMENTS

    def resistor(self, name, a, b, r_ohm, temp_c=None):
        r = _value(f"{name}: r_ohm", r_ohm)
        self._admittance(a, b, 1 / r, 0.0)
        if temp_c is not None:
            self._current_noise(name, a, b, 4 * BOLTZMANN * (temp_c + 273.15) / r)

    def capacitor(self, name, a, b, c_f):
        self._admittance(a, b, 0.0, _value(f"{name}: c_f", c_f))

    def correction(self, name, a, b, c_f):
        """A signed, noiseless capacitance: what a drawn layout adds to its model."""
        if not (isinstance(c_f, (int, float)) and math.isfinite(c_f)):
            raise NetworkError(f"{name}: c_f must be a finite number, got {c_f!r}")
        self._admittance(a, b, 0.0, float(c_f))

    def inductor(self, name, a, b, l_h, r_ohm=0.0, temp_c=None, correction_ohm=0.0):
        """An inductor with its loss in series, as one branch current. correction_ohm is a
        signed, noiseless series resistance that a drawn layout adds to the model."""
        inductance = _value(f"{name}: l_h", l_h)
        loss = _value(f"{name}: r_ohm", r_ohm, strict=False)
        if not (isinstance(correction_ohm, (int, float)) and math.isfinite(correction_ohm)):
            raise NetworkError(f"{name}: correction_ohm must be a finite number, "
                               f"got {correction_ohm!r}")
        if name in self.branches:
            raise NetworkError(f"two branches named {name}")
        k = len(self.names)
        self.names.append(f"i({name})")
        self.branches[name] = k
        for node, sign in ((self.node(a), 1), (self.node(b), -1)):
            if node is not None:
                self.stamps.append((node, k, sign, 0.0))
                self.stamps.append((k, node, sign, 0.0))
        self.stamps.append((k, k, -(loss + correction_ohm), -inductance))
        if temp_c is not None and loss > 0:
            self.noise.append(Noise(name, ((k, 1),), 4 * BOLTZMANN * (temp_c + 273.15) * loss))

    def mos(self, name, point, drain, gate, source, bulk, temp_c=None):
        """A transistor from the tables, with its gate resistance between gate and the device.

        With temp_c it is noisy. The gate resistance carries its thermal noise, and the
        channel carries the white noise of PSP103 from the point's sid, sig and cigid. That
        is the drain noise sid and the model's induced gate noise S_ig = sig (f / 1 kHz)^2,
        correlated by cigid. One unit source drives j 0.5 sqrt(S_ig) from the inner gate to
        the source, the same from the inner gate to the drain, and cigid sqrt(sid) from the
        drain to the source, and a second source drives sid (1 - cigid^2) from the drain to
        the source. Both sources carry the transistor's name. The roll-off term
        (w CGeff mig)^2 of the model's noise network is neglected, and the shot noise of the
        gate leakage is left out.
        """
        inner = gate
        if point["rg"] > 0:
            inner = f"{name}.g"
            self.resistor(f"{name}.rg", gate, inner, point["rg"], temp_c)
        conductance, capacitance = device_matrices(point)
        terminals = {"g": inner, "d": drain, "s": source, "b": bulk}
        nodes = tuple(self.node(terminals[t]) for t in TERMINALS)
        for i, row in enumerate(nodes):
            for j, column in enumerate(nodes):
                if row is not None and column is not None:
                    self.stamps.append((row, column, conductance[i, j], capacitance[i, j]))
        self.devices[name] = Device(name, nodes, conductance, capacitance)
        if temp_c is not None:
            sid, cigid = _channel_noise(name, point)
            induced = 0.5j * math.sqrt(gate_noise(point, 1.0))  # at 1 Hz, and f times it at f
            self._flows(name, ((inner, source, 0.0, induced), (inner, drain, 0.0, induced),
                               (drain, source, cigid * math.sqrt(sid), 0.0)))
            self._current_noise(name, drain, source, sid * (1 - cigid ** 2))

    def _current_noise(self, name, a, b, density):
        rows = tuple((node, sign) for node, sign in ((self.node(a), 1), (self.node(b), -1))
                     if node is not None)
        if rows:
            self.noise.append(Noise(name, rows, density))

    def _flows(self, name, flows):
        """One source of unit density that drives currents (a, b, weight, rising weight),
        each flowing from node a to node b inside its element."""
        constant, rising = {}, {}
        for a, b, weight, slope in flows:
            for node, sign in ((self.node(a), -1), (self.node(b), 1)):
                if node is not None:
                    constant[node] = constant.get(node, 0) + sign * weight
                    rising[node] = rising.get(node, 0) + sign * slope
        if constant:
            self.noise.append(Noise(name, tuple(constant.items()), 1.0, tuple(rising.items())))

    # MATRICES

    def matrices(self):
        size = len(self.names)
        conductance = np.zeros((size, size))
        capacitance = np.zeros((size, size))
        for row, column, g, c in self.stamps:
            conductance[row, column] += g
            capacitance[row, column] += c
        return conductance, capacitance

    def poles(self):
        """Finite natural frequencies, rad/s, sorted by falling real part."""
        conductance, capacitance = self.matrices()
        values = eig(-conductance, capacitance, right=False)
        finite = values[np.isfinite(values) & (np.abs(values) < POLE_LIMIT_RAD_S)]
        if not len(finite):
            raise NetworkError("the network has no finite natural frequency")
        return finite[np.argsort(-finite.real)]

    def _system(self, f_hz):
        conductance, capacitance = self.matrices()
        w = 2 * math.pi * np.atleast_1d(np.asarray(f_hz, dtype=float))
        return w, conductance[None] + 1j * w[:, None, None] * capacitance[None]

    def solve(self, f_hz, injections):
        """Unknowns at each frequency for currents injected into nodes (name: amperes)."""
        w, system = self._system(f_hz)
        excitation = np.zeros((len(w), len(self.names)), dtype=complex)
        for name, current in injections.items():
            if name not in self.index:
                raise NetworkError(f"no node {name!r}")
            excitation[:, self.index[name]] += current
        try:
            return np.linalg.solve(system, excitation[..., None])[..., 0]
        except np.linalg.LinAlgError:
            raise NetworkError("the network's matrix is singular") from None

    # OUTPUTS
    # An output is a weight vector over the unknowns at each frequency, so that it is the
    # sum of weights times unknowns; noise then needs one adjoint solve.

    def voltage_weights(self, f_hz, name):
        if name not in self.index:
            raise NetworkError(f"no node {name!r}")
        weights = np.zeros((np.atleast_1d(f_hz).size, len(self.names)), dtype=complex)
        weights[:, self.index[name]] = 1
        return weights

    def drain_weights(self, f_hz, name):
        """Weights of the current into the drain of a transistor."""
        if name not in self.devices:
            raise NetworkError(f"no transistor {name!r}")
        device = self.devices[name]
        w = 2 * math.pi * np.atleast_1d(np.asarray(f_hz, dtype=float))
        drain = TERMINALS.index("d")
        weights = np.zeros((len(w), len(self.names)), dtype=complex)
        for j, node in enumerate(device.nodes):
            if node is not None:
                weights[:, node] += device.conductance[drain, j] + 1j * w * device.capacitance[drain, j]
        return weights

    def output_noise(self, f_hz, weights):
        """Noise power at an output from each source, A^2/Hz or V^2/Hz."""
        w, system = self._system(f_hz)
        try:
            adjoint = np.linalg.solve(np.transpose(system, (0, 2, 1)), weights[..., None])[..., 0]
        except np.linalg.LinAlgError:
            raise NetworkError("the network's matrix is singular") from None
        f = w / (2 * math.pi)
        powers = {}
        for source in self.noise:
            gain = sum(weight * adjoint[:, row] for row, weight in source.rows)
            gain = gain + f * sum(weight * adjoint[:, row] for row, weight in source.rising)
            powers[source.name] = powers.get(source.name, 0) + np.abs(gain) ** 2 * source.density
        return powers
