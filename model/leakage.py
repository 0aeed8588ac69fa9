"""Leakage of the drawn array awake and asleep, from the balance of currents at each source line.

Channel currents follow the weak-inversion equation (1) of "Analysis and Simulation of Subthreshold
Leakage Current Reduction in IP3 SRAM Bit-Cell at 45 nm CMOS Technology for Multimedia Applications",
section III, with body effect and drain-induced barrier lowering in the threshold. Junctions are
reverse-biased diodes of the drawn diffusions to their body.
"""
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15


class ModelError(Exception):
    pass


def kelvin(temp_c):
    return temp_c + ZERO_CELSIUS


def thermal_voltage(temp_c):
    return BOLTZMANN * kelvin(temp_c) / CHARGE


def band_gap(temp_c):
    """Silicon band gap in eV, Varshni's form with BSIM4's constants."""
    t = kelvin(temp_c)
    return 1.16 - 7.02e-4 * t * t / (t + 1108.0)


# weak inversion

@dataclass
class Subthreshold:
    """One drawn geometry in weak inversion.

    I = mu0 Cox (W/L) (m - 1) VT^2 exp((Vgs - Vth) / (m VT)) (1 - exp(-Vds / VT)),
    Vth = Vth0 + gamma Vsb - eta Vds.

    mu0 Cox (W/L) and Vth0 are not separately identifiable from off-currents, so
    `prefactor` is mu0 Cox (W/L) (m - 1) VT^2 exp(-Vth0 / (m VT)) at temp_c.
    Away from temp_c the prefactor scales as T^(2 + mobility_exponent) exp(-vth_0k / (m VT)),
    where vth_0k is the threshold extrapolated linearly to 0 K.
    """
    prefactor: float
    m: float
    gamma: float
    eta: float
    temp_c: float
    mobility_exponent: float = None
    vth_0k: float = None

    def prefactor_at(self, temp_c):
        if temp_c == self.temp_c:
            return self.prefactor
        if self.mobility_exponent is None or self.vth_0k is None:
            raise ModelError(f"no temperature dependence fitted, so no current away from {self.temp_c} C")
        ratio = kelvin(temp_c) / kelvin(self.temp_c)
        activation = self.vth_0k / self.m * (1 / thermal_voltage(temp_c) - 1 / thermal_voltage(self.temp_c))
        return self.prefactor * ratio ** (2 + self.mobility_exponent) * math.exp(-activation)

    def threshold_shift(self, vds, vsb):
        return self.gamma * vsb - self.eta * vds

    def current(self, vgs, vds, vsb, temp_c):
        vt = thermal_voltage(temp_c)
        vgs, vds, vsb = np.asarray(vgs, float), np.asarray(vds, float), np.asarray(vsb, float)
        overdrive = vgs - self.threshold_shift(vds, vsb)
        return self.prefactor_at(temp_c) * np.exp(overdrive / (self.m * vt)) * -np.expm1(-vds / vt)


def fit_subthreshold(vgs, vds, vsb, current, temp_c):
    """Least squares on the logarithm, which is linear in ln(prefactor), 1/(m VT), gamma/(m VT), eta/(m VT)."""
    vgs, vds, vsb, current = (np.asarray(x, float).ravel() for x in (vgs, vds, vsb, current))
    if not (len(vgs) == len(vds) == len(vsb) == len(current)) or len(current) < 4:
        raise ModelError("a subthreshold fit needs at least four points of Vgs, Vds, Vsb and current")
    if np.any(~np.isfinite(current)) or np.any(current <= 0) or np.any(vds <= 0):
        raise ModelError("a subthreshold fit needs positive currents at positive Vds")
    vt = thermal_voltage(temp_c)
    target = np.log(current) - np.log(-np.expm1(-vds / vt))
    basis = np.column_stack([np.ones_like(vgs), vgs, -vsb, vds])
    (log_prefactor, slope, body, barrier), *_ = np.linalg.lstsq(basis, target, rcond=None)
    if slope <= 0:
        raise ModelError("the fitted subthreshold slope is not positive")
    m = 1 / (slope * vt)
    return Subthreshold(prefactor=math.exp(log_prefactor), m=m, gamma=body / slope, eta=barrier / slope,
                        temp_c=temp_c)


def fit_temperature(fits):
    """Mobility exponent and 0 K threshold of one geometry from its fits at several temperatures.

    ln(prefactor / VT^2) = c + mu_exp ln(T) - vth_0k / (m VT), linear in c, mu_exp and vth_0k.
    The first fit is the reference; m, gamma and eta are its own.
    """
    if len(fits) < 3:
        raise ModelError("a temperature fit needs at least three temperatures")
    temps = np.array([fit.temp_c for fit in fits])
    vts = thermal_voltage(temps)
    target = np.log([fit.prefactor for fit in fits]) - 2 * np.log(vts)
    basis = np.column_stack([np.ones_like(temps), np.log(kelvin(temps)),
                             -1 / (np.array([fit.m for fit in fits]) * vts)])
    (_, mobility_exponent, vth_0k), *_ = np.linalg.lstsq(basis, target, rcond=None)
    reference = fits[0]
    return Subthreshold(reference.prefactor, reference.m, reference.gamma, reference.eta, reference.temp_c,
                        mobility_exponent=float(mobility_exponent), vth_0k=float(vth_0k))


# gate-induced drain leakage

@dataclass
class Gidl:
    """Band-to-band tunnelling under the gate edge of one drawn geometry, I = A V^p exp(-B / V).

    V is the drain-to-gate voltage of an nfet (gate-to-drain of a pfet); the current runs from the
    diffusion into the body. It is taken as independent of temperature, as in BSIM4.
    """
    scale: float
    power: float
    barrier: float

    def current(self, v_drain_gate):
        v = np.maximum(np.asarray(v_drain_gate, float), 1e-3)
        current = self.scale * v ** self.power * np.exp(-self.barrier / v)
        return np.where(np.asarray(v_drain_gate) > 1e-3, current, 0.0)


def fit_gidl(v_drain_gate, current):
    """Least squares on ln I = ln A + p ln V - B / V."""
    v, current = np.asarray(v_drain_gate, float).ravel(), np.asarray(current, float).ravel()
    if len(v) < 3 or len(v) != len(current) or np.any(v <= 0):
        raise ModelError("a GIDL fit needs three or more positive drain-to-gate voltages with their currents")
    if np.any(~np.isfinite(current)) or np.any(current <= 0):
        raise ModelError("a GIDL fit needs positive currents")
    basis = np.column_stack([np.ones_like(v), np.log(v), -1 / v])
    (log_scale, power, barrier), *_ = np.linalg.lstsq(basis, np.log(current), rcond=None)
    return Gidl(scale=math.exp(log_scale), power=float(power), barrier=float(barrier))


# junctions

@dataclass
class Junction:
    """Reverse current of a diffusion to its body, I = (Js A + Jsw P + Jswg Wg) (1 - exp(-Vr / (nj VT))).

    P is the sidewall without the gate edge Wg, which the kit counts apart (permod 1).
    Away from temp_c the densities follow exp((Eg0/VT0 - Eg/VT + xti ln(T/T0)) / nj).
    """
    js: float
    jsw: float
    jswg: float
    nj: float
    temp_c: float
    xti: float = None

    def activation(self, temp_c):
        if temp_c == self.temp_c:
            return 1.0
        if self.xti is None:
            raise ModelError(f"no junction activation fitted, so no current away from {self.temp_c} C")
        exponent = (band_gap(self.temp_c) / thermal_voltage(self.temp_c) - band_gap(temp_c) / thermal_voltage(temp_c)
                    + self.xti * math.log(kelvin(temp_c) / kelvin(self.temp_c)))
        return math.exp(exponent / self.nj)

    def saturation(self, area, side, edge, temp_c):
        return (self.js * area + self.jsw * side + self.jswg * edge) * self.activation(temp_c)

    def current(self, area, side, edge, v_reverse, temp_c):
        vt = thermal_voltage(temp_c)
        bias = -np.expm1(-np.asarray(v_reverse, float) / (self.nj * vt))
        return self.saturation(area, side, edge, temp_c) * bias


def nonnegative_least_squares(basis, target):
    """Least squares over every subset of columns, keeping the best fit with no negative coefficient."""
    columns = basis.shape[1]
    best, best_residual = np.zeros(columns), np.inf
    for subset in range(1, 2 ** columns):
        chosen = [column for column in range(columns) if subset >> column & 1]
        solution, *_ = np.linalg.lstsq(basis[:, chosen], target, rcond=None)
        if np.any(solution < 0):
            continue
        residual = np.sum((basis[:, chosen] @ solution - target) ** 2)
        if residual < best_residual:
            best, best_residual = np.zeros(columns), residual
            best[chosen] = solution
    if not np.isfinite(best_residual):
        raise ModelError("no junction densities without a negative one fit the test diodes")
    return best


def fit_junction(area, side, edge, v_reverse, current, temp_c):
    """Densities from test diodes of unlike shapes, nj from the knee of their summed reverse current.

    Each test diode gives one saturation current (its mean current well past the knee), and the
    densities solve Js A + Jsw P + Jswg Wg = Is over the diodes, none of them negative.
    """
    area, side, edge = (np.asarray(x, float) for x in (area, side, edge))
    v_reverse, current = np.asarray(v_reverse, float), np.asarray(current, float)
    if current.ndim != 2 or current.shape != (len(area), len(v_reverse)) or len(area) < 3:
        raise ModelError("a junction fit needs three or more diodes, each swept over the same reverse biases")
    if np.any(~np.isfinite(current)):
        raise ModelError("a junction fit needs finite reverse currents")
    vt = thermal_voltage(temp_c)
    saturated = v_reverse > 20 * vt
    knee = (v_reverse > 0.2 * vt) & (v_reverse < 3 * vt)
    if saturated.sum() < 2 or knee.sum() < 2:
        raise ModelError("a junction fit needs reverse biases across the knee and well past it")
    saturation = current[:, saturated].mean(axis=1)
    basis = np.column_stack([area, side, edge])
    scale = np.abs(basis).max(axis=0)
    js, jsw, jswg = nonnegative_least_squares(basis / scale, saturation) / scale

    # 1 - I/Is = exp(-Vr / (nj VT)) at the knee, on the sum of the diodes
    total = current.sum(axis=0)
    if total[saturated].mean() <= 0:
        raise ModelError("the test diodes carry no reverse current")
    remainder = 1 - total[knee] / total[saturated].mean()
    if np.any(remainder <= 0) or np.any(remainder >= 1):
        raise ModelError("the reverse current does not rise through the knee")
    slopes = -np.log(remainder) / v_reverse[knee]
    nj = 1 / (vt * np.median(slopes))
    return Junction(js=float(js), jsw=float(jsw), jswg=float(jswg), nj=float(nj), temp_c=temp_c)


def fit_activation(fits):
    """xti of one diffusion type from its densities at several temperatures, the first fit the reference."""
    if len(fits) < 2:
        raise ModelError("a junction activation needs two or more temperatures")
    reference = fits[0]
    xs, ys = [], []
    for fit in fits[1:]:
        gap = (band_gap(reference.temp_c) / thermal_voltage(reference.temp_c)
               - band_gap(fit.temp_c) / thermal_voltage(fit.temp_c))
        ys.append(reference.nj * math.log(fit.js / reference.js) - gap)
        xs.append(math.log(kelvin(fit.temp_c) / kelvin(reference.temp_c)))
    xti = float(np.dot(xs, ys) / np.dot(xs, xs))
    return Junction(reference.js, reference.jsw, reference.jswg, reference.nj, reference.temp_c, xti=xti)


# drawn netlist

NFET = "nfet"
PFET = "pfet"


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: float
    length: float
    ad: float
    pd: float
    as_: float
    ps: float

    @property
    def kind(self):
        return PFET if "pfet" in self.model else NFET

    @property
    def geometry(self):
        return (self.model, self.width, self.length)


def number(text):
    """A plain number in um or um^2, as Magic writes them."""
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{text!r} is not a plain number") from None
    if not math.isfinite(value) or value < 0:
        raise ModelError(f"{text!r} is not a size")
    return value


def read_subckt(path, name):
    """Devices of one subcircuit of a SPICE file, following its .include lines."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such netlist")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    inside, devices = False, []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".include" and not inside:
            included = Path(words[1].strip("'\""))
            if not included.is_absolute():
                included = path.parent / included
            try:
                return read_subckt(included, name)
            except ModelError as error:
                if "no subcircuit" not in str(error):
                    raise
        elif keyword == ".subckt" and words[1].lower() == name.lower():
            inside = True
        elif keyword == ".ends" and inside:
            if not devices:
                raise ModelError(f"{path}: subcircuit {name} holds no transistors")
            return devices
        elif inside and keyword.startswith("x") and len(words) > 5 and "fet" in words[5]:
            devices.append(device(path, words))
    if inside:
        raise ModelError(f"{path}: subcircuit {name} has no .ends")
    raise ModelError(f"{path}: no subcircuit {name}")


def device(path, words):
    values = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise ModelError(f"{path}: {words[0]}: {word!r} is not a parameter")
        values[key.lower()] = number(value)
    missing = [key for key in ("w", "l", "ad", "pd", "as", "ps") if key not in values]
    if missing:
        raise ModelError(f"{path}: {words[0]} lacks {', '.join(missing)}")
    if values.get("nf", 1) != 1 or values.get("m", 1) != 1 or values.get("mult", 1) != 1:
        raise ModelError(f"{path}: {words[0]} has fingers or a multiplier, which the reader does not take")
    model = words[5].replace("sky130_fd_pr__", "")
    return Device(words[0], words[1], words[2], words[3], words[4], model, values["w"], values["l"],
                  values["ad"], values["pd"], values["as"], values["ps"])


@dataclass
class Diffusion:
    area: float = 0.0
    perimeter: float = 0.0
    edge: float = 0.0

    @property
    def side(self):
        return max(self.perimeter - self.edge, 0.0)


def diffusions(devices):
    """Area, perimeter and gate edge of every (net, kind), in um^2 and um; the drain gets ad/pd, the source as/ps."""
    nets = {}
    for fet in devices:
        for net, area, perimeter in ((fet.drain, fet.ad, fet.pd), (fet.source, fet.as_, fet.ps)):
            piece = nets.setdefault((net, fet.kind), Diffusion())
            piece.area += area
            piece.perimeter += perimeter
            piece.edge += fet.width
    return nets


# hold states

HIGH = "high"
LOW = "low"


def is_line(net):
    return re.fullmatch(r"sl\d+|rsl", net.lower()) is not None


def checkerboard(net):
    """Level of a labelled storage node under the checkerboard of the leakage bench, else None."""
    match = re.fullmatch(r"xr(\d+)c(\d+)_(q|qb)", net.lower())
    if not match:
        return None
    q_high = (int(match.group(1)) + int(match.group(2))) % 2 == 1
    return HIGH if q_high == (match.group(3) == "q") else LOW


# Asleep the precharge is off and the pairs float. In the present column its devices' off current
# holds them at VDD, so that is the level the model takes unless told otherwise.
BITLINE_ASLEEP = HIGH


def is_bitline(net):
    return re.fullmatch(r"r?blb?\d*", net.lower()) is not None


def rail(net, asleep, bitline=BITLINE_ASLEEP):
    """Nets that the bench drives: supplies, bitlines, wordlines low and the switch enable."""
    name = net.lower()
    if is_bitline(name):
        return bitline if asleep else HIGH
    if name == "vdd":
        return HIGH
    if name == "vss" or re.fullmatch(r"r?wl\d*", name):
        return LOW
    if name == "swon":
        return LOW if asleep else HIGH
    return None


class Groups:
    """Nets joined by conducting devices, each group at one voltage: a rail, or a source line asleep.

    Rails are driven by the bench and decide a group's level; the pattern only says which
    storage node of each cell is high, and must agree with the rails it is joined to.
    """

    def __init__(self, devices, asleep, pattern=checkerboard, bitline=BITLINE_ASLEEP):
        nets = sorted({net for fet in devices for net in (fet.drain, fet.gate, fet.source, fet.body)})
        self.parent = {net: net for net in nets}
        self.rails = {net: rail(net, asleep, bitline) for net in nets if rail(net, asleep, bitline)}
        self.hints = {net: pattern(net) for net in nets if pattern(net)}
        joined = set()
        for _ in range(len(devices)):
            levels = self.levels()
            changed = False
            for fet in devices:
                if fet.name in joined:
                    continue
                gate = levels.get(self.find(fet.gate))
                gate_high = gate == HIGH
                if gate is not None and gate_high == (fet.kind == NFET):
                    self.union(fet.drain, fet.source)
                    joined.add(fet.name)
                    changed = True
            if not changed:
                break
        self.level = self.levels()
        unknown = sorted(net for net in nets if self.find(net) not in self.level)
        if unknown:
            raise ModelError(f"no level for net(s) {', '.join(unknown[:5])}")

    def find(self, net):
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def union(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    def levels(self):
        """HIGH, LOW (at VSS) or ("line", name) for every group that has one; a line counts as low at a gate."""
        rails, hints, lines = {}, {}, {}
        for net, level in self.rails.items():
            root = self.find(net)
            if rails.setdefault(root, level) != level:
                raise ModelError(f"net {net} joins a group held {rails[root]} to one held {level}")
        for net, level in self.hints.items():
            hints.setdefault(self.find(net), set()).add(level)
        for net in self.parent:
            if is_line(net):
                lines.setdefault(self.find(net), net)
        found = {}
        for root in set(rails) | set(hints) | set(lines):
            hinted = hints.get(root, set())
            if len(hinted) > 1:
                raise ModelError(f"a high and a low storage node are joined at {root}")
            if root in rails:
                level = rails[root]
            elif root in lines:
                level = LOW
            else:
                level = next(iter(hinted))
            if hinted and level not in hinted:
                raise ModelError(f"a storage node held {next(iter(hinted))} is joined to {root}, held {level}")
            found[root] = ("line", lines[root]) if root in lines and root not in rails else level
        return found


# the array

@dataclass
class Parameters:
    """Fitted parameters of one corner: weak inversion and GIDL by (model, W, L), junctions by kind."""
    channels: dict
    junctions: dict
    gidl: dict = field(default_factory=dict)
    temp_c: float = None

    def channel(self, geometry):
        if geometry not in self.channels:
            raise ModelError(f"no fit for {geometry[0]} {geometry[1]}/{geometry[2]} um")
        return self.channels[geometry]


@dataclass
class State:
    current: float
    lines: dict = field(default_factory=dict)


class ArrayModel:
    """Current out of the VSS pin of the drawn array, with each source line settled at its own balance."""

    def __init__(self, devices, asleep, pattern=checkerboard, bitline=BITLINE_ASLEEP):
        self.devices = devices
        self.groups = Groups(devices, asleep, pattern, bitline)
        level = self.groups.level
        roots = sorted({self.groups.find(net) for net in self.groups.parent})
        self.index = {root: position for position, root in enumerate(roots)}
        self.lines = sorted({level[root][1] for root in roots if isinstance(level[root], tuple)})
        line_index = {line: position for position, line in enumerate(self.lines)}
        self.fixed = np.zeros(len(roots))
        self.on_line = np.full(len(roots), -1)
        self.vdd_share = np.zeros(len(roots))
        for root, position in self.index.items():
            if isinstance(level[root], tuple):
                self.on_line[position] = line_index[level[root][1]]
            elif level[root] == HIGH:
                self.vdd_share[position] = 1.0
        self.vss = self.index[self.groups.find(self.net_named("vss"))]
        # a bitline held low takes current out of the array, which is still the array's
        self.outlets = sorted({self.index[self.groups.find(net)] for net in self.groups.parent
                               if is_bitline(net) and level[self.groups.find(net)] == LOW} - {self.vss})

        def group(net):
            return self.index[self.groups.find(net)]

        # off devices, those whose diffusions lie in two groups
        self.off = [fet for fet in devices if group(fet.drain) != group(fet.source)]
        for fet in devices:
            expected = "vss" if fet.kind == NFET else "vdd"
            if fet.body.lower() != expected:
                raise ModelError(f"{fet.name}: body on {fet.body}, the model takes every {fet.kind} body on {expected}")
        self.ends = np.array([[group(fet.drain), group(fet.source), group(fet.gate)] for fet in self.off], int)
        self.kinds = np.array([fet.kind == PFET for fet in self.off])
        self.geometries = sorted({fet.geometry for fet in self.off})
        self.geometry_of = np.array([self.geometries.index(fet.geometry) for fet in self.off], int)

        # every device, both diffusions, for GIDL
        self.gidl_ends = np.array([[group(fet.drain), group(fet.source), group(fet.gate)] for fet in devices], int)
        self.gidl_pfet = np.array([fet.kind == PFET for fet in devices])
        self.gidl_geometries = sorted({fet.geometry for fet in devices})
        self.gidl_geometry_of = np.array([self.gidl_geometries.index(fet.geometry) for fet in devices], int)

        pieces = diffusions(devices)
        self.junction_nets = sorted(pieces)
        self.junction_group = np.array([group(net) for net, _ in self.junction_nets], int)
        self.junction_kind = [kind for _, kind in self.junction_nets]
        self.junction_shape = np.array([[pieces[key].area, pieces[key].side, pieces[key].edge]
                                        for key in self.junction_nets]) * np.array([1e-12, 1e-6, 1e-6])

    def net_named(self, name):
        for net in self.groups.parent:
            if net.lower() == name:
                return net
        raise ModelError(f"the netlist has no {name} net")

    def voltages(self, vdd, v_lines):
        v_lines = np.asarray(v_lines, float)
        voltage = self.vdd_share * vdd
        on_line = self.on_line >= 0
        voltage[on_line] = v_lines[self.on_line[on_line]]
        return voltage

    def channel_currents(self, parameters, vdd, temp_c, voltage):
        """Each off device's current, and the groups it leaves and enters."""
        first, second, gate = voltage[self.ends[:, 0]], voltage[self.ends[:, 1]], voltage[self.ends[:, 2]]
        high = np.maximum(first, second)
        low = np.minimum(first, second)
        current = np.zeros(len(self.off))
        for position, geometry in enumerate(self.geometries):
            chosen = self.geometry_of == position
            fit = parameters.channel(geometry)
            nfet = chosen & ~self.kinds
            pfet = chosen & self.kinds
            # nfet: source low, body at VSS; pfet: source high, body at VDD
            current[nfet] = fit.current(gate[nfet] - low[nfet], high[nfet] - low[nfet], low[nfet], temp_c)
            current[pfet] = fit.current(high[pfet] - gate[pfet], high[pfet] - low[pfet], vdd - high[pfet], temp_c)
        # either kind carries current from its high diffusion to its low one
        into = np.where(first < second, self.ends[:, 0], self.ends[:, 1])
        out = np.where(first < second, self.ends[:, 1], self.ends[:, 0])
        return current, out, into

    def gidl_currents(self, parameters, voltage):
        """Current of each diffusion into its body; BSIM4 gives the source side the same law (GISL)."""
        gate = voltage[self.gidl_ends[:, 2]]
        sign = np.where(self.gidl_pfet, -1.0, 1.0)
        currents = np.zeros((len(self.gidl_ends), 2))
        for position, geometry in enumerate(self.gidl_geometries):
            fit = parameters.gidl.get(geometry)
            if fit is None:
                continue
            chosen = self.gidl_geometry_of == position
            for end in (0, 1):
                across = sign[chosen] * (voltage[self.gidl_ends[chosen, end]] - gate[chosen])
                currents[chosen, end] = fit.current(across)
        return currents

    def junction_currents(self, parameters, vdd, temp_c, voltage):
        """n diffusions leak to VSS, p diffusions take current from the n-well at VDD."""
        v_net = voltage[self.junction_group]
        current = np.zeros(len(self.junction_nets))
        for kind in (NFET, PFET):
            chosen = np.array([k == kind for k in self.junction_kind])
            if not chosen.any():
                continue
            fit = parameters.junctions[kind]
            reverse = v_net[chosen] if kind == NFET else vdd - v_net[chosen]
            shape = self.junction_shape[chosen]
            current[chosen] = fit.current(shape[:, 0], shape[:, 1], shape[:, 2], reverse, temp_c)
        nfet = np.array([k == NFET for k in self.junction_kind])
        return current, nfet

    def net_currents(self, parameters, vdd, temp_c, v_lines):
        """Current into every group, and the current out of the VSS pin."""
        voltage = self.voltages(vdd, v_lines)
        balance = np.zeros(len(self.index))
        channel, out, into = self.channel_currents(parameters, vdd, temp_c, voltage)
        np.add.at(balance, into, channel)
        np.subtract.at(balance, out, channel)
        junction, nfet = self.junction_currents(parameters, vdd, temp_c, voltage)
        np.subtract.at(balance, self.junction_group[nfet], junction[nfet])
        np.add.at(balance, self.junction_group[~nfet], junction[~nfet])
        gidl = self.gidl_currents(parameters, voltage)
        # nfet GIDL leaves its diffusion for the substrate, pfet GIDL enters its diffusion from the n-well
        for end in (0, 1):
            groups = self.gidl_ends[:, end]
            np.subtract.at(balance, groups[~self.gidl_pfet], gidl[~self.gidl_pfet, end])
            np.add.at(balance, groups[self.gidl_pfet], gidl[self.gidl_pfet, end])
        # the pin takes what enters the VSS group, and everything the substrate collects
        pin = (balance[self.vss] + np.maximum(balance[self.outlets], 0).sum() + junction[nfet].sum()
               + gidl[~self.gidl_pfet].sum())
        return balance, pin

    def line_balance(self, parameters, vdd, temp_c, v_lines):
        """Net current into each source line with the storage nodes that its pull-downs join to it."""
        balance, _ = self.net_currents(parameters, vdd, temp_c, v_lines)
        per_line = np.zeros(len(self.lines))
        on_line = self.on_line >= 0
        np.add.at(per_line, self.on_line[on_line], balance[on_line])
        return per_line

    def settle(self, parameters, vdd, temp_c, steps=60):
        """Bisection on every line at once: the sources into a line fall and its sinks rise with its voltage."""
        low = np.zeros(len(self.lines))
        high = np.full(len(self.lines), vdd / 2)
        if len(self.lines) and np.any(self.line_balance(parameters, vdd, temp_c, high) > 0):
            raise ModelError("a source line would settle above half the supply")
        if len(self.lines) and np.any(self.line_balance(parameters, vdd, temp_c, low + 1e-9) < 0):
            raise ModelError("a source line sinks more than it takes at 0 V")
        for _ in range(steps):
            middle = (low + high) / 2
            rising = self.line_balance(parameters, vdd, temp_c, middle) > 0
            low = np.where(rising, middle, low)
            high = np.where(rising, high, middle)
        return (low + high) / 2

    def state(self, parameters, vdd, temp_c):
        v_lines = self.settle(parameters, vdd, temp_c)
        _, pin = self.net_currents(parameters, vdd, temp_c, v_lines)
        return State(current=float(pin), lines=dict(zip(self.lines, (float(v) for v in v_lines))))


def array_current(devices, parameters, vdd, temp_c, bitline=BITLINE_ASLEEP):
    """Array supply current awake (lines at VSS) and asleep with the bitlines at their level, and the settled lines."""
    awake = ArrayModel(devices, asleep=False).state(parameters, vdd, temp_c)
    asleep = ArrayModel(devices, asleep=True, bitline=bitline).state(parameters, vdd, temp_c)
    return awake, asleep


def array_current_sweep(devices, parameters, vdds, temps_c):
    """Awake and asleep currents on a grid of supply and temperature, rows by supply."""
    awake_model = ArrayModel(devices, asleep=False)
    asleep_model = ArrayModel(devices, asleep=True)
    awake = np.zeros((len(vdds), len(temps_c)))
    asleep = np.zeros_like(awake)
    for row, vdd in enumerate(vdds):
        for column, temp_c in enumerate(temps_c):
            awake[row, column] = awake_model.state(parameters, vdd, temp_c).current
            asleep[row, column] = asleep_model.state(parameters, vdd, temp_c).current
    return awake, asleep
