import math
import os
import re
from dataclasses import dataclass, replace
from pathlib import Path

from scipy.stats import chi2, norm

from hootir import centring, form, generator, notch
from hootir.network import NetworkError
from hootir.nodex import ChainError
from hootir.notch import Offset
from hootir.sizes import GENERATOR
from hootir.tables import TableError

KIT_MODELS = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / "models"
MOS_FILE = "sg13g2_moslv_mismatch.lib"  # the coefficients of the MOS devices
MOS_FORMS = "sg13g2_moslv_mod_mismatch.lib"  # how the kit applies them
CAP_FILE = "capacitors_mod_mismatch.lib"
RES_FILE = "resistors_mod_mismatch.lib"
PREFIXES = {"sg13_lv_nmos": "sg13g2_lv_nmos", "sg13_lv_pmos": "sg13g2_lv_pmos"}
MOS_KINDS = ("delvto", "factuo", "dw", "dl")
RES_KINDS = ("rsh", "w", "l")

# The forms in which the tool applies the coefficients, with the kit's spaces dropped
MOS_FORM = ("delvto='agauss(0,{p}_delvto_mm/sqrt(m*l*w*1e12)",
            "factuo='agauss(1,{p}_factuo_mm/sqrt(m*l*w*1e12)",
            "w='agauss(w,{p}_dw_mm", "l='agauss(l,{p}_dl_mm")
CAP_FORM = "scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'"
CAP_COEFFICIENT = re.compile(r"cap_carea_mm='agauss\(1,([^,]+),")
RES_FORM = ("sw_mman=1", "nsmm_rsh='gauss(1,1,", "nsmm_w='gauss(1,1,", "nsmm_l='gauss(1,1,")
PARAM = re.compile(r"\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)

# CENTRAL DIFFERENCES
STEP_RELATIVE = 0.01  # of a capacitance, a current factor, If, and a resistor's sheet, w and l
STEP_VTH_V = 1e-3

# THE BENCH
NOT_MODELLED = {
    "switch": "the setting switches Mw sit in series with their legs in deep triode, so "
              "their mismatch moves only the legs' drain voltage",
    "start-up": "the start-up devices Ms1 to Ms3 carry no current once the cell runs",
    "spiral": "the project's model of inductor2 has no local variation",
    "dummy": "dummy devices and capacitors tie every terminal to vss",
}
SAMPLE_LEVEL = 0.90  # of the interval of a sample sigma


class MismatchError(Exception):
    """A kit file, netlist or size that the spread cannot be read from or solved on."""


# KIT COEFFICIENTS

@dataclass(frozen=True)
class Coefficients:
    mos: dict  # model: {kind: value}; delvto in V um, factuo relative um, dw and dl in um
    cmim: float  # relative sigma of a cap_cmim of 1 um^2
    rppd: dict  # rsh in % um, w and l in um^1.5


def kit_models():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_MODELS


def _statements(path):
    """The statements of a netlist, in lower case, comments dropped and continuation lines
    joined."""
    try:
        return [text for _, text in generator._statements(path)]
    except generator.GeneratorError as error:
        raise MismatchError(str(error)) from None


def _number(text, what, where):
    try:
        value = float(text)
    except ValueError:
        raise MismatchError(f"{where}: {what} is {text!r}, not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise MismatchError(f"{where}: {what} must be a number greater than 0, got {text!r}")
    return value


def _subckt(path, name):
    """The statements of one subckt of a kit file, in lower case, with single spaces."""
    inside, found = False, []
    for statement in _statements(path):
        words = statement.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        elif inside and words[0] == ".ends":
            return found
        elif inside:
            found.append(" ".join(words))
    raise MismatchError(f"{path}: no subckt {name}")


def _bare(body):
    return "".join("".join(body).split())


def _need(body, forms, what, where, names=()):
    """Every form is in the body, and each coefficient's name appears only in its form."""
    joined = _bare(body)
    for name, form in zip(names, forms):
        if joined.count(name) != joined.count(form):
            raise MismatchError(f"{where}: {what} applies {name} in a form other than {form!r}, "
                                "the form that the tool models")
    for form in forms:
        if form not in joined:
            raise MismatchError(f"{where}: {what} does not apply its mismatch as {form!r}, the "
                                "form that the tool models")


def read_coefficients(models=None):
    """The local mismatch coefficients of the kit's statistical model, and a check that the
    kit applies each of them in the form that the tool models."""
    models = Path(models or kit_models())
    where = models / MOS_FILE
    params = {}
    for statement in _statements(where):
        match = PARAM.fullmatch(statement)
        if match:
            params[match.group(1).lower()] = match.group(2)
    mos = {}
    for model, prefix in PREFIXES.items():
        values = {}
        for kind in MOS_KINDS:
            name = f"{prefix}_{kind}_mm"
            if name not in params:
                raise MismatchError(f"{where}: no coefficient {name}")
            values[kind] = _number(params[name], name, where)
        values["dw"] *= 1e6  # m to um
        values["dl"] *= 1e6
        mos[model] = values
        _need(_subckt(models / MOS_FORMS, model), [f.format(p=prefix) for f in MOS_FORM],
              model, models / MOS_FORMS, [f"{prefix}_{kind}_mm" for kind in MOS_KINDS])

    where = models / CAP_FILE
    body = _subckt(where, "cap_cmim")
    _need(body, (CAP_FORM,), "cap_cmim", where)
    found = CAP_COEFFICIENT.findall(_bare(body))
    if len(found) != 1:
        raise MismatchError(f"{where}: cap_cmim has {len(found)} coefficients cap_carea_mm, "
                            "not one")
    cmim = _number(found[0], "the coefficient of cap_carea_mm", where)

    where = models / RES_FILE
    body = _subckt(where, "rppd")
    _need(body, RES_FORM, "rppd", where)
    rppd = {}
    for kind in RES_KINDS:
        values = re.findall(rf"(?<![\w]){f'smm_{kind}'}\s*=\s*([^\s]+)", " ".join(body))
        if len(values) != 1:
            raise MismatchError(f"{where}: rppd has {len(values)} values of smm_{kind}, not one")
        rppd[kind] = _number(values[0], f"smm_{kind}", where)
    return Coefficients(mos, cmim, rppd)


# NETLISTS

@dataclass(frozen=True)
class Instance:
    name: str
    model: str
    nodes: tuple
    w_um: float
    l_um: float
    ng: int = 1
    m: int = 1


DEVICES = tuple(PREFIXES) + ("cap_cmim", "rppd")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def read_instances(paths):
    """The kit devices of the subckts of some netlists, by subckt, in lower case."""
    cells = {}
    for path in paths:
        try:
            text = Path(path).read_text(encoding="utf-8")
        except (OSError, UnicodeDecodeError) as error:
            raise MismatchError(f"{path}: cannot be read ({error})") from None
        for name in SUBCKT.findall(text):
            name = name.lower()
            if name in cells:
                raise MismatchError(f"{path}: subckt {name} is defined twice")
            try:
                netlist = form.parse_netlist(text, path, cell=name)
            except form.FormError as error:
                raise MismatchError(str(error)) from None
            cells[name] = [_instance(device, f"{path}:{device.line}")
                           for device in netlist.devices if device.model in DEVICES]
    return cells


def _instance(device, where):
    try:
        w_um, l_um = (device.parameters[key] * 1e6 for key in ("w", "l"))
    except KeyError as error:
        raise MismatchError(f"{where}: {device.name} has no {error.args[0]}") from None
    if not (math.isfinite(w_um) and math.isfinite(l_um)) or w_um <= 0 or l_um <= 0:
        raise MismatchError(f"{where}: {device.name} needs w and l greater than 0, got "
                            f"{w_um:g} and {l_um:g} um")
    counts = []
    for key in ("ng", "m"):
        count = device.value(key, 1)
        if count < 1 or count != int(count):
            raise MismatchError(f"{where}: {device.name} needs {key} a whole number of 1 or "
                                f"more, got {count:g}")
        counts.append(int(count))
    return Instance(device.name.lower(), device.model, device.nets, w_um, l_um, *counts)


SPIRAL_ENDS = "clf"  # the extraction's names of the spiral's end capacitance, which the model holds
WIRING_NETS = {"x": "x", "gate": "gate", "vdd": "vdd", "vss": "gnd", "inotch": "mirror"}


def read_wiring(paths, source_net):
    """The wiring capacitors of a notch's netlists as (name, node, node, F) between the
    branch model's nodes; the source net of Mn is the model's src."""
    nets = dict(WIRING_NETS, **{source_net: "src"})
    found = []
    for path in paths:
        for statement in _statements(path):
            words = statement.split()
            if not words[0].startswith("c") or words[0].startswith(SPIRAL_ENDS):
                continue
            where = f"{path}: {statement[:60]!r}"
            value = form.parse_number(words[3]) if len(words) == 4 else None
            if value is None:
                raise MismatchError(f"{where}: a capacitor needs two nodes and a value")
            try:
                nodes = tuple(nets[word] for word in words[1:3])
            except KeyError as error:
                raise MismatchError(f"{where}: the net {error.args[0]} is not one of the branch "
                                    "model's") from None
            if not (math.isfinite(value) and value >= 0):
                raise MismatchError(f"{where}: the capacitance {value!r} is not 0 or more")
            found.append((words[0], *nodes, value))
    return tuple(found)


def mn_source(cells):
    sources = {node for instances in cells.values() for item in instances
               if item.model in PREFIXES and item.nodes[1] == "gate"
               for node in (item.nodes[0], item.nodes[2]) if node != "vdd"}
    if len(sources) != 1:
        raise MismatchError(f"Mn has its source on {len(sources)} nets, not one")
    return sources.pop()


def notch_roles(cells):
    """The kit devices of the notch by role: mn, mr, mt, cf, cn; dummies apart."""
    roles = {}
    source = mn_source(cells)
    for cell, instances in cells.items():
        for item in instances:
            nodes = item.nodes
            if set(nodes) == {"vss"}:
                role = "dummy"
            elif item.model == "cap_cmim":
                role = "cn" if "x" in nodes else "cf" if source in nodes else None
            elif item.model == "sg13_lv_nmos" and nodes[1] == "gate":
                role = "mn"
            elif item.model == "sg13_lv_nmos" and nodes[1] == "inotch":
                role = "mr" if "inotch" in (nodes[0], nodes[2]) else "mt"
            else:
                role = None
            if role is None:
                raise MismatchError(f"{cell}: {item.name} ({item.model} on "
                                    f"{' '.join(nodes)}) has no known role in the notch")
            roles.setdefault(role, []).append(item)
    missing = [role for role in ("mn", "mr", "mt", "cf", "cn") if role not in roles]
    if missing:
        raise MismatchError(f"the notch's netlists hold no {', '.join(missing)}")
    return roles


BIAS_NAMES = {"xma": "ma", "xmb": "mb", "xrs": "rs", "xmc": "mc", "xmd": "md", "xmo": "mo",
              "xmo0": "mo0", "xmo1": "mo1", "xmo2": "mo2", "xmw0": "switch", "xmw1": "switch",
              "xmw2": "switch", "xms1": "start-up", "xms2": "start-up", "xms3": "start-up"}


def bias_roles(cells):
    instances = cells.get(GENERATOR)
    if not instances:
        raise MismatchError(f"the generator's netlist holds no subckt {GENERATOR}")
    roles = {}
    for item in instances:
        role = BIAS_NAMES.get(item.name)
        if role is None:
            raise MismatchError(f"{GENERATOR}: {item.name} has no known role in the generator")
        roles.setdefault(role, []).append(item)
    missing = [role for role in ("ma", "mb", "rs", "mc", "md", "mo") if role not in roles]
    if missing:
        raise MismatchError(f"{GENERATOR} holds no {', '.join(missing)}")
    return roles


def one_size(role, instances):
    sizes = {(item.model, item.w_um, item.l_um, item.ng, item.m) for item in instances}
    if len(sizes) != 1:
        raise MismatchError(f"the instances of {role} are not all of one size")
    return instances[0]


# SIGMAS OF ONE INSTANCE

def instance_sigmas(item, coefficients):
    """The kit's sigma of each kind of local variation of one instance: the threshold in V,
    the others relative (of the current factor, the capacitance, or the resistance)."""
    area = item.m * item.w_um * item.l_um
    if not area > 0:
        raise MismatchError(f"{item.name}: its area {area:g} um^2 is not greater than 0")
    if item.model in PREFIXES:
        c = coefficients.mos[item.model]
        return {"delvto": c["delvto"] / math.sqrt(area), "factuo": c["factuo"] / math.sqrt(area),
                "dw": c["dw"] / item.w_um, "dl": c["dl"] / item.l_um}
    if item.model == "cap_cmim":
        return {"area": coefficients.cmim / math.sqrt(item.w_um * item.l_um)}
    if item.model == "rppd":
        c = coefficients.rppd
        return {"rsh": 0.01 * c["rsh"] / math.sqrt(area),
                "w": c["w"] / math.sqrt(item.m * item.l_um) / item.w_um,
                "l": c["l"] / math.sqrt(item.m * item.w_um) / item.l_um}
    raise MismatchError(f"{item.name}: no mismatch of {item.model} is modelled")


def mos_offset(kind, step, capacitance=True):
    """The offset of a step of one kind of a MOS device's local variation: the threshold,
    the mobility, the width (current factor and capacitance), the length (current factor
    down and capacitance up; the threshold's roll-off is left out)."""
    cap = step if capacitance else 0.0
    return {"delvto": Offset(dvth_v=step), "factuo": Offset(beta=step),
            "dw": Offset(beta=step, cap=cap), "dl": Offset(beta=-step, cap=cap)}[kind]


# TERMS

@dataclass(frozen=True)
class Term:
    role: str
    kind: str
    count: int  # of like instances
    sigma_one: float  # of one instance, V or relative
    slope_hz: float  # null per unit of the variation of every instance together
    how: str  # the path by which it moves the null: direct or through If

    @property
    def sigma_hz(self):
        return abs(self.slope_hz) * self.sigma_one / math.sqrt(self.count)


def total_hz(terms):
    return math.sqrt(sum(term.sigma_hz ** 2 for term in terms))


def largest(terms):
    """The term of the greatest sigma; of equal ones, the first."""
    if not terms:
        raise MismatchError("no term to judge")
    return max(terms, key=lambda term: term.sigma_hz)


def shares(terms):
    """Each term's share of the variance."""
    total = sum(term.sigma_hz ** 2 for term in terms)
    if not total > 0:
        raise MismatchError("the terms add to no spread")
    return [term.sigma_hz ** 2 / total for term in terms]


def central(function, step):
    return (function(step) - function(-step)) / (2 * step)


@dataclass
class CornerSpread:
    corner: str
    null_hz: float  # the drawn null of the centring's last round
    if_a: float
    terms: list

    @property
    def sigma_hz(self):
        return total_hz(self.terms)


@dataclass(frozen=True)
class Bench:
    """The devices of the netlists that the zin bench simulates, by role, and the notch's
    wiring capacitance."""
    notch: dict
    wiring: tuple
    bias: dict


def read_bench(notch_paths, bias_paths):
    cells = read_instances(notch_paths)
    return Bench(notch_roles(cells), read_wiring(notch_paths, mn_source(cells)),
                 bias_roles(read_instances(bias_paths)))


class Spread:
    """The centring's notch as drawn, with the devices of the bench's netlists."""

    def __init__(self, model, record_path, bench, coefficients):
        self.model = model
        self.coefficients = coefficients
        data, rounds = centring.read_rounds(record_path)
        self.drawn, self.measured = rounds[-1]
        if self.drawn != centring.drawn_of(data.get("drawn", {}), f"{record_path}: [drawn]"):
            raise MismatchError(f"{record_path}: the last round is not the drawn notch")
        self.notch, self.wiring, self.bias = bench.notch, bench.wiring, bench.bias
        # The extracted notch's wiring goes into the model, so that the correction fitted to
        # the drawn null holds only what the wiring leaves
        model.chain(self.drawn).wiring = self.wiring
        cut = model.first_cut[GENERATOR]
        self.setting = cut["nominal"]
        self.legs = ["mo"] + [f"mo{k}" for k in range(len(cut["legs"]["binary"]))
                              if self.setting >> k & 1]
        missing = [name for name in self.legs if name not in self.bias]
        if missing:
            raise MismatchError(f"{GENERATOR} has no leg {', '.join(missing)} of setting "
                                f"{self.setting}")
        self.cell = replace(model.cell, r_l_um=self.drawn.rs_l_um)
        self._check_drawn()
        try:
            fitted = {corner.name: model.fit(self.drawn, corner, self.measured[corner.name])
                      for corner in model.corners}
        except KeyError as error:
            raise MismatchError(f"{record_path}: the last round has no null at "
                                f"{error.args[0]}") from None
        self.chain = model.chain(self.drawn).with_sizes(model.chain(self.drawn).sizes)
        self.chain.corrections = fitted
        self.chain.wiring = self.wiring
        self.branch = model.branch(self.drawn)

    def _check_drawn(self):
        """The netlists hold the drawn sizes."""
        drawn, cell = self.drawn, self.cell
        pairs = [("Cf units", sum(item.m for item in self.notch["cf"]), drawn.cf_units),
                 ("Cn units", sum(item.m for item in self.notch["cn"]), drawn.cn_units),
                 ("Cf unit side", one_size("cf", self.notch["cf"]).w_um, drawn.cf_unit_um),
                 ("Cn side", one_size("cn", self.notch["cn"]).w_um, drawn.cn_side_um),
                 ("width of Mn", sum(item.w_um * item.m for item in self.notch["mn"]),
                  self.model.mn_w_um(drawn)),
                 ("width of Ma", one_size("ma", self.bias["ma"]).w_um, cell.wa_um),
                 ("width of Mb", one_size("mb", self.bias["mb"]).w_um, cell.k * cell.wa_um),
                 ("length of rs", one_size("rs", self.bias["rs"]).l_um, cell.r_l_um),
                 ("width of Md", one_size("md", self.bias["md"]).w_um, cell.p_w_um)]
        for what, netlist, wanted in pairs:
            if not math.isclose(netlist, wanted, rel_tol=1e-6):
                raise MismatchError(f"the netlists' {what} is {netlist:g}, the drawn notch's "
                                    f"{wanted:g}")

    # the null

    def null_hz(self, corner, chain=None, branch=None, if_a=None):
        found = self.model.cell_null(chain or self.chain, branch or self.branch, corner,
                                     self.measured[corner.name].if_a if if_a is None else if_a)
        return found.f_hz

    def _direct(self, corner):
        """Slopes of the null against Cf, Cn, Mn's offsets and ln If, Hz per unit."""
        branch = self.branch
        slopes = {
            "cf": central(lambda h: self.null_hz(
                corner, branch=replace(branch, cf_units=branch.cf_units * (1 + h))), STEP_RELATIVE),
            "cn": central(lambda h: self.null_hz(
                corner, branch=replace(branch, cn_units=branch.cn_units * (1 + h))), STEP_RELATIVE),
            "if": central(lambda h: self.null_hz(
                corner, if_a=self.measured[corner.name].if_a * (1 + h)), STEP_RELATIVE),
        }
        for name, step, make in (("vth", STEP_VTH_V, lambda h: Offset(dvth_v=h)),
                                 ("beta", STEP_RELATIVE, lambda h: Offset(beta=h)),
                                 ("cap", STEP_RELATIVE, lambda h: Offset(cap=h))):
            slopes["mn_" + name] = central(
                lambda h: self.null_hz(corner, chain=self.chain.with_mn_offset(make(h))), step)
        return slopes

    # the current If

    def _table(self, corner):
        return self.model.tables.corner(corner.name)

    def reference(self, corner, if_a, offsets=None):
        """Current into Mr that gives If through Mt, with offsets of mr and mt."""
        offsets = offsets or {}
        sizes = self.chain.sizes
        table = self._table(corner)
        source = self.chain.points(self.branch).bias(corner.name, if_a)["mn"]["vs"]
        mt, mr = sizes["mt"], sizes["mr"]
        tail = generator.at_current(table, mt["model"], mt["l_um"], source, 0.0, if_a,
                                     mt["w_um"], offsets.get("mt", notch.NO_OFFSET))
        return generator.at_gate(table, mr["model"], mr["l_um"], tail["vgs"], 0.0, tail["vgs"],
                                 mr["w_um"], offsets.get("mr", notch.NO_OFFSET))["id"]

    def generated(self, corner, offsets=None, local=None):
        """Current of the legs at the nominal setting, with offsets of the cell's devices
        and of the legs, and a local variation of rs."""
        offsets = offsets or {}
        cell = self.cell
        table = self._table(corner)
        r_ohm = self.model.resistors.resistance(cell.resistor, cell.r_w_um, cell.r_l_um, corner,
                                                local)
        inner = {name: value for name, value in offsets.items() if name in generator.CELL_DEVICES}
        core = generator.solve_cell(table, cell, r_ohm, corner.vdd, inner).current_a
        md = generator.diode(table, generator.PMOS, cell.p_l_um, cell.p_w_um, core, "Md",
                              offsets.get("md", notch.NO_OFFSET))
        inotch = self._inotch_v(corner)
        total = 0.0
        for name in self.legs:
            leg = one_size(name, self.bias[name])
            total += generator.at_gate(table, leg.model, leg.l_um, corner.vdd - inotch, 0.0,
                                       md["vgs"], leg.w_um,
                                       offsets.get(name, notch.NO_OFFSET))["id"]
        return total

    def _inotch_v(self, corner):
        if_a = self.measured[corner.name].if_a
        table = self._table(corner)
        sizes = self.chain.sizes
        source = self.chain.points(self.branch).bias(corner.name, if_a)["mn"]["vs"]
        mt = sizes["mt"]
        return generator.at_current(table, mt["model"], mt["l_um"], source, 0.0, if_a,
                                     mt["w_um"], notch.NO_OFFSET)["vgs"]

    def _current_terms(self, corner, if_slope_hz):
        """Terms that move the null through If: the core mirror, the generator and its legs."""
        if_a = self.measured[corner.name].if_a
        gain = central(lambda h: math.log(self.reference(corner, if_a * (1 + h))), STEP_RELATIVE)
        terms = []

        def add(role, item, kind, slope_ln_if):
            terms.append(Term(role, kind, len(self.group(role)),
                              instance_sigmas(item, self.coefficients)[kind],
                              if_slope_hz * slope_ln_if, "If"))

        for role in ("mr", "mt"):
            item = one_size(role, self.group(role))
            for kind in MOS_KINDS:
                step = STEP_VTH_V if kind == "delvto" else STEP_RELATIVE
                slope = central(lambda h: math.log(self.reference(
                    corner, if_a, {role: mos_offset(kind, h, capacitance=False)})), step)
                add(role, item, kind, -slope / gain)
        for role in ("ma", "mb", "mc", "md") + tuple(self.legs):
            item = one_size(role, self.group(role))
            for kind in MOS_KINDS:
                step = STEP_VTH_V if kind == "delvto" else STEP_RELATIVE
                slope = central(lambda h: math.log(self.generated(
                    corner, {role: mos_offset(kind, h, capacitance=False)})), step)
                add(role, item, kind, slope / gain)
        item = one_size("rs", self.group("rs"))
        for kind, local in (("rsh", lambda h: {"rsh": h}),
                            ("w", lambda h: {"w_um": h * item.w_um}),
                            ("l", lambda h: {"l_um": h * item.l_um})):
            slope = central(lambda h: math.log(self.generated(corner, local=local(h))),
                            STEP_RELATIVE)
            add("rs", item, kind, slope / gain)
        return terms

    def group(self, role):
        found = self.notch.get(role) or self.bias.get(role)
        if not found:
            raise MismatchError(f"no device {role} in the netlists")
        return found

    def corner(self, corner):
        try:
            slopes = self._direct(corner)
            terms = []
            for role, slope in (("cf", slopes["cf"]), ("cn", slopes["cn"])):
                item = one_size(role, self.group(role))
                terms.append(Term(role, "area", len(self.group(role)),
                                  instance_sigmas(item, self.coefficients)["area"], slope,
                                  "direct"))
            mn = one_size("mn", self.group("mn"))
            sigmas = instance_sigmas(mn, self.coefficients)
            mn_slopes = {"delvto": slopes["mn_vth"], "factuo": slopes["mn_beta"],
                         "dw": slopes["mn_beta"] + slopes["mn_cap"],
                         "dl": slopes["mn_cap"] - slopes["mn_beta"]}
            for kind in MOS_KINDS:
                terms.append(Term("mn", kind, len(self.group("mn")), sigmas[kind],
                                  mn_slopes[kind], "direct"))
            terms += self._current_terms(corner, slopes["if"])
        except (ChainError, NetworkError, TableError, notch.NotchError,
                generator.GeneratorError, centring.CentringError) as error:
            raise MismatchError(f"{corner.name}: {error}") from None
        return CornerSpread(corner.name, self.measured[corner.name].f_hz,
                            self.measured[corner.name].if_a, terms), slopes

    def all_corners(self):
        return [self.corner(corner)[0] for corner in self.model.corners]


# THE WINDOW

def inside_fraction(null_hz, sigma_hz, window_hz):
    """The share of parts whose null lies in the window, for a normal spread."""
    if not sigma_hz > 0:
        raise MismatchError(f"the sigma {sigma_hz!r} is not greater than 0")
    low, high = window_hz
    return float(norm.cdf((high - null_hz) / sigma_hz) - norm.cdf((low - null_hz) / sigma_hz))


def margin_hz(null_hz, sigma_hz, window_hz):
    """Distance from the null to the nearer edge of the window, less three sigma."""
    return min(null_hz - window_hz[0], window_hz[1] - null_hz) - 3 * sigma_hz


def sample_interval(sigma, samples, level=SAMPLE_LEVEL):
    """The interval in which the sigma of that many samples of a normal spread of a given
    sigma lies with the level's probability."""
    if samples < 2 or not sigma > 0:
        raise MismatchError(f"no interval of a sigma of {samples} samples about {sigma!r}")
    dof = samples - 1
    tail = (1 - level) / 2
    return (sigma * math.sqrt(chi2.ppf(tail, dof) / dof),
            sigma * math.sqrt(chi2.ppf(1 - tail, dof) / dof))


def ratio_interval(measured, samples, level=SAMPLE_LEVEL):
    """Interval of the true sigma over a measured sample sigma, at the level."""
    low, high = sample_interval(1.0, samples, level)
    return 1 / high * measured, 1 / low * measured


# REPORT

LABELS = {"cf": "Cf bank", "cn": "Cn", "mn": "Mn", "mr": "Mr", "mt": "Mt", "ma": "Ma",
          "mb": "Mb", "mc": "Mc", "md": "Md", "rs": "rs", "mo": "fixed legs Mo"}
KIND_LABELS = {"area": "cap_carea_mm", "delvto": "delvto", "factuo": "factuo", "dw": "w", "dl": "l",
               "rsh": "rsh", "w": "w", "l": "l"}


def label(term):
    role = LABELS.get(term.role, f"leg {term.role[2:]}" if term.role.startswith("mo")
                      else term.role)
    return f"{role} {KIND_LABELS[term.kind]}"


def report(spreads, window_hz, coefficients, setting):
    lines = [f"Local mismatch of the kit: delvto {coefficients.mos['sg13_lv_nmos']['delvto'] * 1e3:g} "
             f"mV um (nmos), {coefficients.mos['sg13_lv_pmos']['delvto'] * 1e3:g} mV um (pmos); "
             f"cap_cmim {coefficients.cmim:g} um; rppd rsh {coefficients.rppd['rsh']:g} % um",
             f"Steps of the central differences: {STEP_RELATIVE:.0%} of a capacitance, current "
             f"factor, If or resistor dimension, {STEP_VTH_V * 1e3:g} mV of threshold",
             f"Nominal setting {setting}", ""]
    for spread in spreads:
        terms = sorted(spread.terms, key=lambda term: -term.sigma_hz)
        part = shares(terms)
        lines.append(f"{spread.corner}: null {spread.null_hz / 1e6:.1f} MHz, If "
                     f"{spread.if_a * 1e3:.4g} mA, sigma {spread.sigma_hz / 1e6:.3f} MHz")
        lines.append("  term                      count  sigma of one  via   sigma MHz  share")
        for term, share in zip(terms, part):
            one = (f"{term.sigma_one * 1e3:.3f} mV" if term.kind == "delvto"
                   else f"{term.sigma_one:.3%}")
            lines.append(f"  {label(term):<26}{term.count:>5}  {one:>12}  {term.how:<6}"
                         f"{term.sigma_hz / 1e6:>9.4f}  {share:>6.1%}")
        inside = inside_fraction(spread.null_hz, spread.sigma_hz, window_hz)
        margin = margin_hz(spread.null_hz, spread.sigma_hz, window_hz)
        lines.append(f"  inside {window_hz[0] / 1e6:g} to {window_hz[1] / 1e6:g} MHz: "
                     f"{_fraction(inside)}; margin to the nearer edge less three sigma "
                     f"{margin / 1e6:+.1f} MHz")
        lines.append("")
    lines.append("Not modelled:")
    lines += [f"  {key}: {value}" for key, value in NOT_MODELLED.items()]
    return lines


def _fraction(value):
    if value >= 1 - 1e-9:
        return "all but under a part in a billion"
    return f"{value:.9f}"
