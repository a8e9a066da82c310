import functools
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from hootir import inductor, notch, stack
from hootir.network import Network
from hootir.sizes import KIT
from hootir.tables import load_toml

F_WANTED_HZ = 5.25e9
F_IMAGE_HZ = 4.25e9
SOURCE_TEMP_C = 290.0 - 273.15  # noise figure is referred to a 290 K source
AC_GROUND = ("0", "vdd", "gnd", "vb1", "vb2")

# SOLVER LIMITS
PEAK_WINDOW_HZ = (4.75e9, 7.0e9)  # above the notch, which pulls the gain down near the image
PEAK_POINTS = 141
PEAK_TOLERANCE_HZ = 1e5
PEAK_STEPS = 40
STAGE_STEPS = 60
OSC_SCAN_POINTS = 41  # log-spaced over the tables' current range
OSC_STEPS = 50
OSC_TOLERANCE = 1e-4  # relative, on If_osc


class ChainError(Exception):
    """A chain that cannot be built or solved."""


class PeakOutside(ChainError):
    """The greatest gain at an end of its window; above tells which end."""

    def __init__(self, message, above):
        super().__init__(message)
        self.above = above


# DESIGN FILE

DESIGN_KEYS = {
    "stage1": ("id_ma", "source_ohm", "l_um", "cblock_pf", "r_bias_ohm"),
    "nodex": ("ld1_nh",),
    "stage2": ("m2_w_um", "m2_l_um", "m3_w_um", "m3_l_um", "id_ma", "cc_ratio", "r_bias_ohm"),
    "spirals": ("q",),
}


def read_design(path):
    """The first cut of the stages around node X, every value a number greater than 0."""
    path = Path(path)
    data = load_toml(path, ChainError)
    unknown = sorted(set(data) - set(DESIGN_KEYS) - {"kit", "bias_search", "first_cut", "centring"})
    if unknown:
        raise ChainError(f"{path}: unknown tables or keys {', '.join(unknown)}")
    if data.get("kit") != KIT:
        raise ChainError(f"{path}: kit must be {KIT!r}, got {data.get('kit')!r}")
    design = {}
    for table, keys in DESIGN_KEYS.items():
        entries = data.get(table)
        if not isinstance(entries, dict):
            raise ChainError(f"{path}: no [{table}] table")
        unknown = sorted(set(entries) - set(keys))
        if unknown:
            raise ChainError(f"{path}: [{table}] has unknown keys {', '.join(unknown)}")
        for key in keys:
            value = entries.get(key)
            if not (isinstance(value, (int, float)) and not isinstance(value, bool)
                    and math.isfinite(value) and value > 0):
                raise ChainError(f"{path}: [{table}] {key} must be a number greater than 0, "
                                 f"got {value!r}")
        design[table] = {key: float(entries[key]) for key in keys}
    return design


# PARTS

@dataclass(frozen=True)
class Branch:
    """The notch branch as the search varies it."""
    lf: dict  # w_um, s_um, d_um, turns
    mn_w_um: float
    cf_units: float  # of unit_w_um by unit_l_um, fractional while the search runs
    cn_side_um: float
    r_lf_ohm: float = 0.0  # rppd in series with Lf, at tt
    r_cn_ohm: float = 0.0  # rppd in series with Cn, at tt
    ls2_ph: float = 0.0  # degeneration of M2
    cn_units: int = 1  # of cn_side_um square, in parallel


@dataclass(frozen=True)
class Case:
    """The loss of the spirals: Q at 5.25 GHz and 27 C, taken to a temperature.

    ceiling replaces Lf's loss with the metal's own at that temperature.
    """
    q: float
    spiral_temp: float = None  # None: the corner's own
    ceiling: bool = False

    def label(self, corner):
        if self.ceiling:
            return f"{corner.name} ceiling {self.spiral_temp:g} C"
        cold = "" if self.spiral_temp in (None, corner.temp) else f" at {self.spiral_temp:g} C"
        return f"{corner.name} Q {self.q:g}{cold}"


@dataclass(frozen=True)
class Correction:
    """What the drawn notch adds to the model at one corner: a signed capacitance from the
    gate of Mn to ground and a signed resistance in series with Lf."""
    c_gate_f: float = 0.0
    r_series_ohm: float = 0.0


NO_CORRECTION = Correction()


def spiral_loss(l_h, q, temp_c):
    return inductor.resistance_at(inductor.series_resistance(l_h, q), temp_c)


# STAGE 1

def stage1_elements(parts, points, r_bias_ohm):
    """Stage 1 from rfin (in) to node X (x), without the source: the DC block, Lg, the gate
    resistor, Cex, Ls, M1 and its cascode, and Ld1 where parts hold it. parts map cblock and
    cex to a capacitance and its series resistance, and lg, ls and ld1 to a hootir.notch.Spiral."""
    found = []

    def plate(name, a, b):
        c_f, r_ohm = parts[name]
        found.append(("r", f"r{name}", (a, f"{name}_p"), (r_ohm,)))
        found.append(("c", name, (f"{name}_p", b), (c_f,)))

    nmos = "sg13_lv_nmos"
    plate("cblock", "in", "lg")
    found += spiral_elements("lg", parts["lg"], "lg", "g1")
    found.append(("r", "rb1", ("g1", "vb1"), (r_bias_ohm,)))
    plate("cex", "g1", "s1")
    found += spiral_elements("ls", parts["ls"], "s1", "gnd")
    for name, nodes in (("m1", ("c1", "g1", "s1", "gnd")), ("m1c", ("x", "vdd", "c1", "gnd"))):
        found.append(_mos(name, points[name], nmos, points[name]["l_um"], nodes))
    if "ld1" in parts:
        found += spiral_elements("ld1", parts["ld1"], "x", "vdd")
    return found


def stage1_parts(stage1, corner, spiral):
    """The passives of the sized stage 1 at a corner; spiral gives the model of one spiral's
    sizes."""
    parts = {}
    for name in ("cblock", "cex"):
        entry = stage1[name]
        parts[name] = (entry["units"] * notch.mim_capacitance(entry["w_um"], entry["l_um"], corner),
                       notch.MIM_SERIES_OHM / entry["units"])
    for name in ("lg", "ls", "ld1"):
        parts[name] = spiral(stage1[name])
    return parts


def spiral_elements(name, model, a, b):
    """A spiral from a to b with its series loss and half its substrate capacitance at each
    end that is not AC ground."""
    return [("l", name, (a, b), (model.l_h, model.r_ohm)),
            *(("c", f"{name}_{end}", (node, "gnd"), (model.c_end_f,))
              for end, node in (("a", a), ("b", b)) if node not in AC_GROUND)]


def stage1_points(table, stage1, corner):
    """Operating points of M1 and M1c at the drain current of the sizes."""
    m1, m1c = _stacked(table, "sg13_lv_nmos", stage1["m1"], stage1["m1c"],
                       stage1["bias"]["id_ma"] * 1e-3, corner.vdd)
    return {"m1": m1, "m1c": m1c}


# STAGES

def _stacked(table, model, lower, upper, current_a, vdd, lower_gate_v=None):
    """A cascode pair at one current: the lower device with its drain on the upper one's
    source, the upper gate and drain at vdd, bulks at ground."""

    def excess(v):
        return table.point(model, upper["l_um"], vdd - v, v, vgs=vdd - v,
                           w_um=upper["w_um"])["id"] - current_a

    top = min(vdd - 0.05, float(table.axes["vsb"][-1]))
    try:
        middle = brentq(excess, 0.05, top, xtol=1e-6, maxiter=STAGE_STEPS)
    except ValueError:
        raise ChainError(f"{table.path}: no source voltage of the cascode carries "
                         f"{current_a * 1e3:.3g} mA") from None
    cascode = table.point(model, upper["l_um"], vdd - middle, middle, vgs=vdd - middle,
                          w_um=upper["w_um"])
    lower_point = table.point(model, lower["l_um"], middle, 0.0, id_w=current_a / lower["w_um"],
                              w_um=lower["w_um"])
    return lower_point, cascode


class Chain:
    """Stage 1, node X with the notch, and stage 2 up to the drain current of M3."""

    def __init__(self, device_tables, design, sizes, corners, capacitances, resistor_ratio,
                 stage1=None):
        self.design = design
        self.stage1 = stage1  # the sized stage 1, as the sizes file holds it
        self.sizes = sizes
        self.corners = {corner.name: corner for corner in corners}
        self.tables = device_tables
        self.capacitances = capacitances
        self.resistor_ratio = resistor_ratio  # rppd at a corner over tt
        self._stages = {}
        self._base = None
        self._points = {}
        self._spirals = {}
        self.corrections = {}  # corner name: Correction of the drawn notch
        self.mn_offset = notch.NO_OFFSET  # local mismatch of Mn
        self.wiring = ()  # (name, node, node, F) of an extracted notch's wiring capacitance

    def with_sizes(self, sizes):
        """The same chain around a notch of other sizes, with no corrections."""
        return Chain(self.tables, self.design, sizes, self.corners.values(), self.capacitances,
                     self.resistor_ratio, self.stage1)

    def with_mn_offset(self, offset):
        """The same chain and corrections with Mn carrying a local mismatch."""
        other = self.with_sizes(self.sizes)
        other.corrections = dict(self.corrections)
        other.wiring = self.wiring
        other.mn_offset = offset
        return other

    # operating points

    def stages(self, corner):
        if corner.name not in self._stages:
            if self.stage1 is None:
                raise ChainError("the chain holds no sized stage 1")
            table = self.tables.corner(corner.name)
            two = self.design["stage2"]
            model = "sg13_lv_nmos"
            first = stage1_points(table, self.stage1, corner)
            m1, m1c = first["m1"], first["m1c"]
            m2, m3 = _stacked(table, model, {"w_um": two["m2_w_um"], "l_um": two["m2_l_um"]},
                              {"w_um": two["m3_w_um"], "l_um": two["m3_l_um"]},
                              two["id_ma"] * 1e-3, corner.vdd)
            self._stages[corner.name] = {"m1": m1, "m1c": m1c, "m2": m2, "m3": m3}
        return self._stages[corner.name]

    def points(self, branch):
        """Operating points of Mn, Mt and Mr for a branch's width of Mn."""
        key = branch.mn_w_um
        if key not in self._points:
            if self._base is None:
                self._base = notch.OperatingPoints(self.tables, self.sizes, self.corners.values())
                if self.mn_offset != notch.NO_OFFSET:
                    self._base = self._base.shifted(self.mn_offset)
            self._points[key] = self._base.scaled(key)
        return self._points[key]

    def span(self, branch, corner):
        low, high = self.points(branch).span_a(corner.name)
        # Held off the ends by a part in a million, since the width's scale rounds
        return (max(low * (1 + 1e-6), notch.IF_SPAN_A[0]),
                min(high * (1 - 1e-6), notch.IF_SPAN_A[1]))

    def lf(self, branch, corner, case, f_ring_hz=None):
        """Lf with its loss in the case, and half its substrate capacitance at each end."""
        temp = corner.temp if case.spiral_temp is None else case.spiral_temp
        key = (tuple(sorted(branch.lf.items())), case.q, temp)
        if key not in self._spirals:
            self._spirals[key] = notch.spiral_at(branch.lf, case.q, temp, self.capacitances)
        spiral = self._spirals[key]
        if case.ceiling:
            shape = inductor.Spiral(branch.lf["w_um"], branch.lf["s_um"], branch.lf["d_um"],
                                    branch.lf["turns"])
            spiral = replace(spiral, r_ohm=ceiling_resistance(shape, temp, f_ring_hz or F_IMAGE_HZ))
        return spiral

    def stage_spiral(self, entry, q, temp_c):
        """A spiral of the stages from its drawn sizes, with the loss of Q at 27 C taken to
        temp_c and half the substrate capacitance of the committed solves at each end."""
        key = (tuple(entry[name] for name in ("w_um", "s_um", "d_um", "turns")), q, temp_c)
        if key not in self._spirals:
            try:
                self._spirals[key] = notch.spiral_at(entry, q, temp_c, self.capacitances)
            except notch.NotchError as error:
                raise ChainError(str(error)) from None
        return self._spirals[key]

    def cin2(self, corner):
        """Total gate capacitance of the cascoded M2."""
        return self.stages(corner)["m2"]["cgg"]

    # the network

    def elements(self, branch, corner, if_a, case, cn_f=None, f_ring_hz=None):
        """The chain as a list of elements, each a tuple (kind, name, nodes, values).

        Kinds are r, c, l (with its series loss and the drawn notch's correction), dc (the
        drawn notch's signed correction capacitance), mos (an operating point and its drawn
        size) and iref (a DC current, open for AC). The nodes vdd, gnd, vb1 and vb2 are AC ground.
        """
        one, two, q = self.design["stage1"], self.design["stage2"], self.design["spirals"]["q"]
        spiral_temp = corner.temp if case.spiral_temp is None else case.spiral_temp
        stage_q = q if case.ceiling else case.q
        stages = self.stages(corner)
        cap_scale = notch.MIM_AREA_F_UM2[corner.cap] / notch.MIM_AREA_F_UM2["typ"]
        rppd = self.resistor_ratio(corner)
        found = []

        def spiral(name, a, b, l_h):
            found.append(("l", name, (a, b), (l_h, spiral_loss(l_h, stage_q, spiral_temp))))

        nmos = "sg13_lv_nmos"

        # stage 1
        found.append(("r", "rs", ("in", "gnd"), (one["source_ohm"],)))
        found += stage1_elements(
            stage1_parts(self.stage1, corner,
                         lambda entry: self.stage_spiral(entry, stage_q, spiral_temp)),
            stages, one["r_bias_ohm"] * rppd)

        # node X
        if cn_f is None:
            found += self.cn_elements(branch, corner)
        else:
            found.append(("r", "rcn", ("x", "cn"), (notch.MIM_SERIES_OHM
                                                     + branch.r_cn_ohm * rppd,)))
            found.append(("c", "cn", ("cn", "gnd"), (cn_f,)))

        # notch
        found += self.notch_elements(branch, corner, if_a, case, f_ring_hz)

        # stage 2
        cin2 = self.cin2(self.corners["tt"])
        c_series = cin2 * two["cc_ratio"] / (1 + two["cc_ratio"])
        spiral("lc", "x", "lc", 1 / ((2 * math.pi * F_WANTED_HZ) ** 2 * c_series))
        found.append(("c", "cc", ("lc", "g2"), (cin2 * two["cc_ratio"] * cap_scale,)))
        found.append(("r", "rb2", ("g2", "vb2"), (two["r_bias_ohm"],)))
        source2 = "gnd"
        if branch.ls2_ph > 0:
            spiral("ls2", "s2", "gnd", branch.ls2_ph * 1e-12)
            source2 = "s2"
        found.append(_mos("m2", stages["m2"], nmos, two["m2_l_um"], ("d2", "g2", source2, "gnd")))
        found.append(_mos("m3", stages["m3"], nmos, two["m3_l_um"], ("vdd", "vdd", "d2", "gnd")))
        return found

    def notch_elements(self, branch, corner, if_a, case, f_ring_hz=None):
        """The notch branch from node X, as elements of the chain."""
        bias = self.points(branch).bias(corner.name, if_a)
        rppd = self.resistor_ratio(corner)
        sizes = self.sizes
        cf = sizes["cf"]
        found = []

        lf = self.lf(branch, corner, case, f_ring_hz)
        drawn = self.corrections.get(corner.name, NO_CORRECTION)
        end = "x"
        if branch.r_lf_ohm > 0:
            found.append(("r", "rlf", ("x", "lfr"), (branch.r_lf_ohm * rppd,)))
            end = "lfr"
        found.append(("l", "lf", (end, "gate"), (lf.l_h, lf.r_ohm, drawn.r_series_ohm)))
        found.append(("c", "lfx", ("x", "gnd"), (lf.c_end_f,)))
        found.append(("c", "lfg", ("gate", "gnd"), (lf.c_end_f,)))
        if drawn.c_gate_f:
            found.append(("dc", "cdrawn", ("gate", "gnd"), (drawn.c_gate_f,)))
        found.append(_mos("mn", bias["mn"], sizes["mn"]["model"], sizes["mn"]["l_um"],
                          ("vdd", "gate", "src", "gnd")))
        units = branch.cf_units
        found.append(("r", "rcf", ("src", "cf"), (notch.MIM_SERIES_OHM / units,)))
        found.append(("c", "cf", ("cf", "gnd"),
                      (units * notch.mim_capacitance(cf["unit_w_um"], cf["unit_l_um"], corner),)))
        found.append(_mos("mt", bias["mt"], sizes["mt"]["model"], sizes["mt"]["l_um"],
                          ("src", "mirror", "gnd", "gnd")))
        found.append(_mos("mr", bias["mr"], sizes["mr"]["model"], sizes["mr"]["l_um"],
                          ("mirror", "mirror", "gnd", "gnd")))
        found.append(("iref", "iref", ("vdd", "mirror"), (bias["iref_a"],)))
        found += [("c", name, (a, b), (c_f,)) for name, a, b, c_f in self.wiring]
        return found

    def network(self, branch, corner, if_a, case, cn_f=None, f_ring_hz=None, noise=False):
        """The chain's small-signal network; with noise, every source at the corner's
        temperature but the source resistor, which is held at 290 K."""
        return _network(self.elements(branch, corner, if_a, case, cn_f, f_ring_hz),
                        corner.temp if noise else None)

    def cn_elements(self, branch, corner):
        rppd = self.resistor_ratio(corner)
        cn = branch.cn_units * notch.mim_capacitance(branch.cn_side_um, branch.cn_side_um, corner)
        return [("r", "rcn", ("x", "cn"), (notch.MIM_SERIES_OHM / branch.cn_units
                                           + branch.r_cn_ohm * rppd,)),
                ("c", "cn", ("cn", "gnd"), (cn,))]

    def branch_impedance(self, branch, corner, if_a, case, f_hz, with_cn=False):
        """Impedance into node X of the notch branch alone; with_cn adds Cn at node X, as in
        the cell notch."""
        elements = self.notch_elements(branch, corner, if_a, case)
        if with_cn:
            elements += self.cn_elements(branch, corner)
        return impedance(elements, f_hz)

    # figures

    def gain(self, net, f_hz):
        """Drain current of M3 per volt of source EMF, complex."""
        f = np.atleast_1d(np.asarray(f_hz, dtype=float))
        solution = net.solve(f, {"in": 1 / self.design["stage1"]["source_ohm"]})
        return np.sum(net.drain_weights(f, "m3") * solution, axis=1)

    def noise_figure_db(self, net, f_hz=F_WANTED_HZ):
        powers = net.output_noise(f_hz, net.drain_weights(f_hz, "m3"))
        if "rs" not in powers:
            raise ChainError("the network carries no source noise")
        return float(10 * np.log10(sum(powers.values()) / powers["rs"])[0])

    def peak_hz(self, net):
        """Frequency of the greatest gain in the peak window."""
        grid = np.linspace(*PEAK_WINDOW_HZ, PEAK_POINTS)
        magnitude = np.abs(self.gain(net, grid))
        k = int(np.argmax(magnitude))
        if k in (0, PEAK_POINTS - 1):
            raise PeakOutside(f"the chain's greatest gain lies at an end of its window "
                              f"({grid[k] / 1e9:.3f} GHz)", above=k > 0)
        low, high = grid[k - 1], grid[k + 1]
        for _ in range(PEAK_STEPS):
            if high - low < PEAK_TOLERANCE_HZ:
                break
            a, b = low + (high - low) / 3, high - (high - low) / 3
            ga, gb = np.abs(self.gain(net, [a, b]))
            low, high = (low, b) if ga > gb else (a, high)
        else:
            raise ChainError(f"the peak is not settled within {PEAK_STEPS} steps")
        return (low + high) / 2

    def rejection_db(self, net):
        """Predicted image rejection of the chain: gain at the band over gain at the image."""
        wanted, image = np.abs(self.gain(net, [F_WANTED_HZ, F_IMAGE_HZ]))
        return float(20 * math.log10(wanted / image))

    def growth(self, branch, corner, if_a, case, f_ring_hz=None):
        """The natural frequency with the greatest real part, rad/s."""
        poles = self.network(branch, corner, if_a, case, f_ring_hz=f_ring_hz).poles()
        return complex(poles[0])

    def if_osc(self, branch, corner, case):
        """The least If at which node X has a pole in the right half plane, and that pole.

        None where no current in the tables' range makes one.
        """
        low, high = self.span(branch, corner)
        currents = np.geomspace(low, high, OSC_SCAN_POINTS)
        ring = None

        def sigma(if_a):
            nonlocal ring
            pole = self.growth(branch, corner, if_a, case, ring)
            if case.ceiling:
                # The skin depth follows the ring frequency, so settle it first
                ring = abs(pole.imag) / (2 * math.pi)
                pole = self.growth(branch, corner, if_a, case, ring)
            return pole.real

        previous = None
        for current in currents:
            value = sigma(current)
            if value > 0:
                if previous is None:
                    raise ChainError(f"{case.label(corner)}: node X is unstable already at "
                                     f"{current * 1e3:.4g} mA, the least current in the tables")
                root = brentq(sigma, previous, current, rtol=OSC_TOLERANCE, maxiter=OSC_STEPS)
                pole = self.growth(branch, corner, root, case, ring)
                return root, abs(pole.imag) / (2 * math.pi)
            previous = current
        return None


def impedance(elements, f_hz, node="x"):
    """Impedance into one node of a list of elements, against AC ground."""
    net = _network(elements, None)
    f = np.atleast_1d(np.asarray(f_hz, dtype=float))
    return np.sum(net.voltage_weights(f, node) * net.solve(f, {node: 1.0}), axis=1)


def _mos(name, point, model, l_um, nodes):
    return ("mos", name, nodes, (point, {"model": model, "w_um": point["w_um"], "l_um": l_um}))


def _network(elements, temp_c):
    """A network of elements, every noise source at temp_c (none when None) but the source
    resistor's, which is held at 290 K."""
    net = Network()
    for kind, name, nodes, values in elements:
        nodes = tuple("0" if node in AC_GROUND else node for node in nodes)
        if kind == "r":
            noisy = None if temp_c is None else (SOURCE_TEMP_C if name == "rs" else temp_c)
            net.resistor(name, *nodes, values[0], noisy)
        elif kind == "quiet":
            net.resistor(name, *nodes, values[0])
        elif kind == "c":
            net.capacitor(name, *nodes, values[0])
        elif kind == "l":
            l_h, r_ohm, *correction = values
            net.inductor(name, *nodes, l_h, r_ohm, temp_c, *correction)
        elif kind == "dc":
            net.correction(name, *nodes, values[0])
        elif kind == "mos":
            net.mos(name, values[0], *nodes, temp_c)
    return net


# METAL CEILING

@functools.lru_cache(maxsize=1)
def _kit_stack():
    return stack.read_itf(stack.kit_itf())


def ceiling_resistance(spiral, temp_c, f_hz):
    """Series resistance of the spiral's metal alone, segment by segment: the kit's sheet
    resistance of each layer over the drawn length, taken to temp_c, with the current in a
    skin on every face. The TopMetal2 coefficient serves the TopMetal1 underpasses too."""
    total = 0.0
    for segment in inductor.segments(spiral):
        conductor = _kit_stack().conductor(segment.layer)
        if conductor.rpsq is None:
            raise ChainError(f"the kit's stack gives no sheet resistance of {segment.layer}")
        total += metal_resistance(segment.length_um, segment.width_um, conductor.rpsq, temp_c,
                                  f_hz, conductor.thickness_um)
    return total


def skin_depth_um(resistivity_ohm_m, f_hz):
    return 1e6 * math.sqrt(resistivity_ohm_m / (math.pi * f_hz * 4e-7 * math.pi))


def metal_resistance(length_um, width_um, sheet_ohm, temp_c, f_hz, thickness_um):
    """R of a strip whose current flows within one skin depth of every face."""
    sheet = inductor.resistance_at(sheet_ohm, temp_c)
    dc = sheet * length_um / width_um
    depth = skin_depth_um(sheet * thickness_um * 1e-6, f_hz)
    core = max(width_um - 2 * depth, 0.0) * max(thickness_um - 2 * depth, 0.0)
    return dc * width_um * thickness_um / (width_um * thickness_um - core)
