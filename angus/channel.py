"""Board channel model"""

import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares, nnls

from angus import ngspice

ROOT = Path(__file__).resolve().parents[1]
LIGHT_SPEED = 299792458.0
MU0 = 4e-7 * math.pi
Z_REF = 50.0

TARGET_LOSS_DB = 14.0
TARGET_FREQUENCY = 8e9
FIT_TOP = 20e9
BAND_TOP = 16e9


class ChannelError(RuntimeError):
    """A channel simulation that did not run or whose output cannot be read."""


@dataclass(frozen=True)
class Line:
    """One uniform coupled stripline pair, quoted per line of the pair."""

    name: str
    length: float          # m
    z_odd: float           # ohm at reference_frequency
    z_even: float          # ohm at reference_frequency
    permittivity: float    # relative, at reference_frequency
    loss_tangent: float    # at reference_frequency
    resistivity: float     # ohm m
    width: float           # m
    thickness: float       # m
    crowding: float        # skin resistance over that of a strip with both faces carrying current
    sections: int          # ladder sections
    reference_frequency: float = 1e9


# Standard FR-4 class laminate (Dk 4.2, Df 0.022 at 1 GHz), 76 um (3 mil) wide
# half-ounce copper, 100 ohm differential edge-coupled stripline. Copper is
# taken as smooth, and the factor of 1.5 on its skin resistance stands for
# edge crowding and the return current in the planes. The length is set by
# fit_length() to reach TARGET_LOSS_DB.
TRACE = Line(name="trace", length=0.28, z_odd=50.0, z_even=58.0, permittivity=4.2,
             loss_tangent=0.022, resistivity=1.72e-8, width=76e-6, thickness=17.5e-6,
             crowding=1.5, sections=26)

# Board-to-board connector, 12 mm of copper-alloy pins in a low-loss
# moulding, a little below 100 ohm differential as mated pairs often are.
CONNECTOR = Line(name="connector", length=0.012, z_odd=45.0, z_even=60.0, permittivity=3.2,
                 loss_tangent=0.004, resistivity=4.0e-8, width=300e-6, thickness=200e-6,
                 crowding=1.2, sections=4)

# Wideband Debye (Djordjevic-Sarkar) pole range, rad/s
DEBYE_LOW = 1e4
DEBYE_HIGH = 1e12

SKIN_BRANCHES = 5
DIELECTRIC_BRANCHES = 6
NETWORK_FIT_HIGH = 50e9
LADDER_SECTION_DELAY = 3.5e-12
PRUNE = 1e-3


# Per-unit-length equations

def permittivity(frequency, line):
    """Complex relative permittivity, causal, matching Dk and Df at the reference frequency."""
    omega = 2 * math.pi * np.asarray(frequency, float)
    reference = 2 * math.pi * line.reference_frequency
    shape = np.log10((DEBYE_HIGH + 1j * reference) / (DEBYE_LOW + 1j * reference))
    slope = -line.permittivity * line.loss_tangent / shape.imag
    high = line.permittivity - slope * shape.real
    return high + slope * np.log10((DEBYE_HIGH + 1j * omega) / (DEBYE_LOW + 1j * omega))


def dc_resistance(line):
    """Resistance per metre of one conductor at DC."""
    return line.resistivity / (line.width * line.thickness)


def internal_impedance(frequency, line):
    """Internal impedance per metre of one conductor, from DC into the skin-effect region.

    The strip is treated as a slab with current on both faces, Z = Rdc u coth(u)
    with u = (1 + j) te / (2 delta). The effective thickness te sets the
    high-frequency resistance to crowding * Rs / (2 (w + t)).
    """
    frequency = np.maximum(np.asarray(frequency, float), 1.0)
    effective = line.crowding * line.width * line.thickness / (line.width + line.thickness)
    depth = np.sqrt(line.resistivity / (math.pi * frequency * MU0))
    u = (1 + 1j) * effective / (2 * depth)
    return dc_resistance(line) * u / np.tanh(u)


def mode_impedance(line, mode):
    return {"odd": line.z_odd, "even": line.z_even}[mode]


def external_inductance(line, mode):
    """External inductance per metre of one conductor in the given mode."""
    velocity = LIGHT_SPEED / math.sqrt(line.permittivity)
    return mode_impedance(line, mode) / velocity


def vacuum_capacitance(line, mode):
    """Capacitance per metre of one conductor in the given mode, over the permittivity."""
    velocity = LIGHT_SPEED / math.sqrt(line.permittivity)
    return 1 / (mode_impedance(line, mode) * velocity * line.permittivity)


def series_impedance(frequency, line, mode):
    omega = 2 * math.pi * np.asarray(frequency, float)
    return internal_impedance(frequency, line) + 1j * omega * external_inductance(line, mode)


def shunt_admittance(frequency, line, mode):
    omega = 2 * math.pi * np.asarray(frequency, float)
    return 1j * omega * vacuum_capacitance(line, mode) * permittivity(frequency, line)


# Two-port algebra, one mode of one line, arrays of shape (2, 2, n)

def cascade(*matrices):
    result = matrices[0]
    for matrix in matrices[1:]:
        result = np.einsum("ijn,jkn->ikn", result, matrix)
    return result


def series_abcd(impedance):
    impedance = np.asarray(impedance, complex)
    one, zero = np.ones_like(impedance), np.zeros_like(impedance)
    return np.array([[one, impedance], [zero, one]])


def shunt_abcd(admittance):
    admittance = np.asarray(admittance, complex)
    one, zero = np.ones_like(admittance), np.zeros_like(admittance)
    return np.array([[one, zero], [admittance, one]])


def line_abcd(impedance, admittance, length):
    """ABCD of a uniform line from its per-metre series impedance and shunt admittance."""
    gamma_length = np.sqrt(impedance * admittance) * length
    characteristic = np.sqrt(impedance / admittance)
    return np.array([[np.cosh(gamma_length), characteristic * np.sinh(gamma_length)],
                     [np.sinh(gamma_length) / characteristic, np.cosh(gamma_length)]])


def delay_abcd(frequency, impedance, delay):
    phase = 2 * math.pi * np.asarray(frequency, float) * delay
    return np.array([[np.cos(phase), 1j * impedance * np.sin(phase)],
                     [1j * np.sin(phase) / impedance, np.cos(phase)]], dtype=complex)


def s21(abcd, reference=Z_REF):
    """S21 of one mode of one line; for the odd mode this is Sdd21 of the pair."""
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    return 2 / (a + b / reference + c * reference + d)


def db(value):
    return 20 * np.log10(np.abs(value))


# Channel from the equations

def equation_abcd(frequency, mode, trace=TRACE, connector=CONNECTOR):
    frequency = np.asarray(frequency, float)
    parts = [line_abcd(series_impedance(frequency, line, mode), shunt_admittance(frequency, line, mode),
                       line.length) for line in (trace, connector)]
    return cascade(*parts)


def equation_s21(frequency, mode="odd", trace=TRACE, connector=CONNECTOR):
    frequency = np.asarray(frequency, float)
    result = np.empty(frequency.shape, complex)
    positive = frequency > 0
    result[positive] = s21(equation_abcd(frequency[positive], mode, trace, connector))
    resistance = sum(dc_resistance(line) * line.length for line in (trace, connector))
    result[~positive] = 2 * Z_REF / (2 * Z_REF + resistance)
    return result


def fit_length(trace=TRACE, connector=CONNECTOR, loss_db=TARGET_LOSS_DB):
    """Trace length that makes Sdd21 exactly loss_db down at TARGET_FREQUENCY."""
    def excess(length):
        loss = -db(equation_s21([TARGET_FREQUENCY], "odd", replace(trace, length=length), connector))[0]
        return loss - loss_db
    return brentq(excess, 0.02, 1.0, xtol=1e-7)


# Ladder networks

def fit_positive(frequency, target, time_constants):
    """Non-negative weights of jwt/(1+jwt) terms whose real parts follow target, in relative error."""
    omega = 2 * math.pi * frequency
    terms = np.array([1j * omega * tau / (1 + 1j * omega * tau) for tau in time_constants]).T
    weights, _ = nnls(terms.real / target[:, None], np.ones_like(frequency))
    return weights


@dataclass(frozen=True)
class Network:
    """Series and shunt elements per metre of one conductor, odd mode."""

    resistance: float                 # ohm/m at DC
    skin_time_constants: np.ndarray   # s, one per R||L branch
    skin_resistances: np.ndarray      # ohm/m
    dielectric_time_constants: np.ndarray   # s, one per series R-C branch
    dielectric_conductances: np.ndarray     # S/m at high frequency


def skin_onset(line):
    """Frequency at which the skin depth is half the effective slab thickness."""
    effective = line.crowding * line.width * line.thickness / (line.width + line.thickness)
    return line.resistivity / (math.pi * MU0 * (effective / 2) ** 2)


def fit_network(line):
    """Fit R||L branches to R(f) and R-C branches to G(f)."""
    onset = skin_onset(line)
    resistance = dc_resistance(line)

    # fit skin branches to the resistance above DC
    frequency = np.logspace(math.log10(onset / 3), math.log10(NETWORK_FIT_HIGH), 300)
    omega = 2 * math.pi * frequency
    skin_target = internal_impedance(frequency, line).real
    skin_time = 1 / (2 * math.pi * np.logspace(math.log10(onset), 11, SKIN_BRANCHES))
    terms = np.array([1j * omega * tau / (1 + 1j * omega * tau) for tau in skin_time]).T
    skin, _ = nnls(terms.real / skin_target[:, None], 1 - resistance / skin_target)

    # fit dielectric branches to the conductance, which is negligible below 100 MHz
    frequency = np.logspace(8, math.log10(NETWORK_FIT_HIGH), 300)
    conductance = shunt_admittance(frequency, line, "odd").real
    dielectric_time = 1 / (2 * math.pi * np.logspace(math.log10(3e7), math.log10(2e11), DIELECTRIC_BRANCHES))
    dielectric = fit_positive(frequency, conductance, dielectric_time)
    return Network(resistance, skin_time, skin, dielectric_time, dielectric)


def network_series(frequency, network):
    omega = 2 * math.pi * np.asarray(frequency, float)
    total = np.full(omega.shape, network.resistance, complex)
    for tau, resistance in zip(network.skin_time_constants, network.skin_resistances):
        total += resistance * 1j * omega * tau / (1 + 1j * omega * tau)
    return total


def network_shunt(frequency, network):
    omega = 2 * math.pi * np.asarray(frequency, float)
    total = np.zeros(omega.shape, complex)
    for tau, conductance in zip(network.dielectric_time_constants, network.dielectric_conductances):
        total += conductance * 1j * omega * tau / (1 + 1j * omega * tau)
    return total


@dataclass(frozen=True)
class Segment:
    """A ladder of sections standing for one line, with odd-mode totals over its length."""

    line: Line
    network: Network
    inductance: float      # H, external, odd mode, whole segment
    capacitance: float     # F, frequency-independent part, odd mode, whole segment

    def even_ratio(self):
        return self.line.z_even / self.line.z_odd

    def series(self, frequency, mode):
        omega = 2 * math.pi * np.asarray(frequency, float)
        inductance = self.inductance * (self.even_ratio() if mode == "even" else 1.0)
        return network_series(frequency, self.network) * self.line.length + 1j * omega * inductance

    def shunt(self, frequency, mode):
        omega = 2 * math.pi * np.asarray(frequency, float)
        admittance = network_shunt(frequency, self.network) * self.line.length + 1j * omega * self.capacitance
        return admittance / (self.even_ratio() if mode == "even" else 1.0)

    def abcd(self, frequency, mode):
        """ABCD of the symmetric T-section ladder, raised to the number of sections in closed form."""
        count = self.line.sections
        half = series_abcd(self.series(frequency, mode) / (2 * count))
        section = cascade(half, shunt_abcd(self.shunt(frequency, mode) / count), half)
        theta = np.arccosh(section[0, 0])
        image = section[0, 1] / np.sinh(theta)
        return np.array([[np.cosh(count * theta), image * np.sinh(count * theta)],
                         [np.sinh(count * theta) / image, np.cosh(count * theta)]])


def sized_segment(line, network, impedance, delay):
    """Segment with the given odd-mode impedance and delay at TARGET_FREQUENCY."""
    omega = 2 * math.pi * TARGET_FREQUENCY
    branch_inductance = network_series([TARGET_FREQUENCY], network)[0].imag / omega * line.length
    branch_capacitance = network_shunt([TARGET_FREQUENCY], network)[0].imag / omega * line.length
    inductance = impedance * delay - branch_inductance
    capacitance = delay / impedance - branch_capacitance
    if inductance <= 0 or capacitance <= 0:
        raise ChannelError(f"{line.name}: {delay * 1e12:.0f} ps at {impedance:.1f} ohm "
                           "is shorter than its loss networks allow")
    return Segment(line, network, inductance, capacitance)


@dataclass(frozen=True)
class Ladder:
    """Bulk delay line, then the trace ladder, then the connector ladder."""

    delay: float
    delay_impedance: float     # ohm, each conductor to ground, so both modes see it
    segments: tuple

    def abcd(self, frequency, mode):
        frequency = np.asarray(frequency, float)
        parts = [delay_abcd(frequency, self.delay_impedance, self.delay)]
        parts += [segment.abcd(frequency, mode) for segment in self.segments]
        return cascade(*parts)

    def s21(self, frequency, mode="odd"):
        return s21(self.abcd(frequency, mode))

    def dc_resistance(self):
        """Differential DC resistance, both conductors."""
        return 2 * sum(segment.network.resistance * segment.line.length for segment in self.segments)


def fit_ladder(trace, connector=CONNECTOR):
    """Fit the trace branches and the bulk delay so that the ladder follows the equations.

    Each ladder keeps LADDER_SECTION_DELAY per section, and a lossless delay
    line carries the rest, so the fit compares the ladder with the equations
    once that bulk delay is taken out. The branches start from their fits to
    R(f) and G(f) and then also take up the extra loss of the coarse sections.
    Scc21 is fitted too, because Sdd21 alone cannot tell skin from dielectric
    loss.
    """
    frequency = np.linspace(25e6, FIT_TOP, 800)
    modes = ("odd", "even")
    targets = {mode: equation_s21(frequency, mode, trace, connector) for mode in modes}
    weight = np.where(frequency <= BAND_TOP, 1.0, 0.3)
    odd_impedance = trace.z_odd * _drift(trace)
    ladder_delay = LADDER_SECTION_DELAY * trace.sections

    connector_network = _pruned(fit_network(connector))
    connector_segment = sized_segment(connector, connector_network, connector.z_odd * _drift(connector),
                                      LADDER_SECTION_DELAY * connector.sections)
    connector_abcd = {mode: connector_segment.abcd(frequency, mode) for mode in modes}
    target_frequency = np.array([TARGET_FREQUENCY])
    target_value = equation_s21(target_frequency, "odd", trace, connector)
    target_connector = connector_segment.abcd(target_frequency, "odd")
    first = fit_network(trace)
    skin_count = len(first.skin_resistances)

    def build(values, prune=False):
        network = replace(first, skin_resistances=np.exp(values[:skin_count]),
                          dielectric_conductances=np.exp(values[skin_count:-1]))
        if prune:
            network = _pruned(network)
        segment = sized_segment(trace, network, odd_impedance, ladder_delay)
        return Ladder(values[-1] * 1e-12, odd_impedance, (segment, connector_segment))

    def residual(values):
        try:
            ladder = build(values)
        except ChannelError:
            return np.full(4 * len(frequency) + 1, 1e6)
        parts = []
        for mode, scale in zip(modes, (0.02, 0.1)):
            model = s21(cascade(delay_abcd(frequency, odd_impedance, ladder.delay),
                                ladder.segments[0].abcd(frequency, mode), connector_abcd[mode]))
            ratio = model / targets[mode]
            parts += [weight * db(ratio) / scale, weight * np.unwrap(np.angle(ratio)) / scale]
        at_target = s21(cascade(delay_abcd(target_frequency, odd_impedance, ladder.delay),
                                ladder.segments[0].abcd(target_frequency, "odd"), target_connector))
        parts.append(db(at_target / target_value) / 1e-4)
        return np.concatenate(parts)

    # start with empty branches just above zero, so their logarithms exist
    skin = np.maximum(first.skin_resistances, 1e-6 * first.skin_resistances.max())
    dielectric = np.maximum(first.dielectric_conductances, 1e-6 * first.dielectric_conductances.max())
    bulk = _group_delay(frequency, targets["odd"], TARGET_FREQUENCY) - ladder_delay \
        - LADDER_SECTION_DELAY * connector.sections
    start = np.concatenate([np.log(skin), np.log(dielectric), [bulk * 1e12]])
    result = least_squares(residual, start, x_scale=np.concatenate([np.ones(len(start) - 1), [10.0]]),
                           ftol=1e-12, xtol=1e-12, gtol=1e-12)
    return build(result.x, prune=True)


def _pruned(network):
    """Drop branches far below the largest of their kind."""
    skin = np.where(network.skin_resistances < PRUNE * network.skin_resistances.max(), 0.0,
                    network.skin_resistances)
    dielectric = np.where(network.dielectric_conductances < PRUNE * network.dielectric_conductances.max(), 0.0,
                          network.dielectric_conductances)
    return replace(network, skin_resistances=skin, dielectric_conductances=dielectric)


def _group_delay(frequency, response, at):
    delay = -np.gradient(np.unwrap(np.angle(response)), 2 * math.pi * frequency)
    return float(np.interp(at, frequency, delay))


def _drift(line):
    """Characteristic impedance at TARGET_FREQUENCY over its value at the reference frequency."""
    ratio = permittivity([line.reference_frequency], line)[0].real / permittivity([TARGET_FREQUENCY], line)[0].real
    return math.sqrt(ratio)


def fitted_channel(loss_db=TARGET_LOSS_DB):
    """Return the trace with its fitted length, and the fitted ladder.

    A trace of another loss keeps the sections of the 14 dB trace per unit
    length, because its loss networks grow with the length.
    """
    length = round(fit_length(loss_db=loss_db), 5)
    trace = replace(TRACE, length=length)
    if loss_db != TARGET_LOSS_DB:
        sections = round(TRACE.sections * length / round(fit_length(), 5))
        trace = replace(trace, sections=max(sections, TRACE.sections))
    return trace, fit_ladder(trace)


# Netlist

def _value(number):
    return f"{number:.6g}"


class _Writer:
    def __init__(self):
        self.lines = []
        self.counts = {}

    def name(self, kind):
        self.counts[kind] = self.counts.get(kind, 0) + 1
        return f"{kind}{self.counts[kind]}"

    def add(self, kind, *fields):
        self.lines.append(" ".join([self.name(kind), *fields]))

    def series(self, segment, start, end, fraction):
        """One series element per conductor, a fraction of one section."""
        line, network = segment.line, segment.network
        scale = line.length / line.sections * fraction
        odd = segment.inductance / line.sections * fraction
        even = odd * segment.even_ratio()
        self_inductance, mutual = (odd + even) / 2, (even - odd) / 2
        inductors = []
        for leg in ("p", "n"):
            here = self.name("x")
            self.add("R", f"{start}_{leg}", f"{here}_{leg}", _value(network.resistance * scale))
            for tau, resistance in zip(network.skin_time_constants, network.skin_resistances):
                if resistance == 0:
                    continue
                after = self.name("x")
                self.add("R", f"{here}_{leg}", f"{after}_{leg}", _value(resistance * scale))
                self.add("L", f"{here}_{leg}", f"{after}_{leg}", _value(resistance * scale * tau))
                here = after
            inductors.append(self.name("L"))
            self.lines.append(f"{inductors[-1]} {here}_{leg} {end}_{leg} {_value(self_inductance)}")
        self.add("K", *inductors, _value(mutual / self_inductance))

    def shunt_branch(self, node_a, node_b, segment, share):
        line, network = segment.line, segment.network
        scale = line.length / line.sections * share
        self.add("C", node_a, node_b, _value(segment.capacitance / line.sections * share))
        for tau, conductance in zip(network.dielectric_time_constants, network.dielectric_conductances):
            if conductance == 0:
                continue
            middle = self.name("y")
            self.add("R", node_a, middle, _value(1 / (conductance * scale)))
            self.add("C", middle, node_b, _value(conductance * scale * tau))

    def shunt(self, segment, node):
        """Odd-mode admittance split into a part to ground per conductor and a part between them."""
        ground = 1 / segment.even_ratio()
        for leg in ("p", "n"):
            self.shunt_branch(f"{node}_{leg}", "0", segment, ground)
        self.shunt_branch(f"{node}_p", f"{node}_n", segment, (1 - ground) / 2)


def netlist(ladder, trace, connector=CONNECTOR):
    """Text of bench/channel.sp."""
    writer = _Writer()
    # A third, floating line would make the even mode exact, but it closes a
    # loop of lines that leaves the operating point singular.
    impedance, delay = _value(ladder.delay_impedance), _value(ladder.delay)
    writer.lines += [
        f"T1 in_p 0 d0_p 0 z0={impedance} td={delay} rel=10",
        f"T2 in_n 0 d0_n 0 z0={impedance} td={delay} rel=10",
    ]
    node, count = "d0", 0
    for segment in ladder.segments:
        writer.lines.append(f"* {segment.line.name}")
        for index in range(segment.line.sections):
            count += 1
            writer.series(segment, node, f"s{count}", 0.5 if index == 0 else 1.0)
            node = f"s{count}"
            writer.shunt(segment, node)
        after = "out" if segment is ladder.segments[-1] else f"e{count}"
        writer.series(segment, node, after, 0.5)
        node = after
    body = "\n".join(writer.lines)

    loss = -db(equation_s21([TARGET_FREQUENCY], "odd", trace, connector))[0]
    header = f"""* Angus board channel
* Generated by python3 -m angus.channel from angus/channel.py. Do not edit.
*
* Coupled differential RLGC ladder of trace and connector with skin-effect
* (R||L) and dielectric (R-C) branches, behind a lossless delay for the bulk
* delay. Ground is node 0. Pad capacitance is not included.
*
* trace: {trace.length * 100:.2f} cm stripline, Zodd {trace.z_odd:g} ohm, Zeven {trace.z_even:g} ohm,
*   Dk {trace.permittivity:g} and Df {trace.loss_tangent:g} at 1 GHz (wideband Debye), copper
*   {trace.width * 1e6:g} um x {trace.thickness * 1e6:g} um, smooth
* connector: {connector.length * 1e3:g} mm, Zodd {connector.z_odd:g} ohm, Zeven {connector.z_even:g} ohm,
*   Dk {connector.permittivity:g}, Df {connector.loss_tangent:g}
* Sdd21 at 8 GHz: {-loss:.2f} dB from the equations
* differential DC resistance: {ladder.dc_resistance():.2f} ohm
* bulk delay (delay lines): {ladder.delay * 1e12:.1f} ps
* group delay at 8 GHz: {ladder_group_delay(ladder) * 1e12:.0f} ps
* sections: {trace.sections} trace, {connector.sections} connector
"""
    return f"{header}\n.subckt channel in_p in_n out_p out_n\n{body}\n.ends channel\n"


def ladder_group_delay(ladder):
    frequency = np.linspace(7.9e9, 8.1e9, 21)
    return _group_delay(frequency, ladder.s21(frequency), TARGET_FREQUENCY)


# ngspice runs

AC_STEP = 25e6
AC_TOP = 80e9
PULSE_AMPLITUDE = 0.8      # V differential, open circuit
PULSE_EDGE = 10e-12        # 0 to 100 %
PULSE_START = 100e-12
PULSE_STOP = 6e-9
TRAN_STEP = 0.5e-12
UI = 62.5e-12


def run_ngspice(deck_text, folder, name):
    """Run one deck in batch mode in folder and return its log."""
    return ngspice.run_text(deck_text, folder, name, marker=f"{name} finished").log


def read_table(path, columns):
    """Rows of numbers from a wrdata file, which must have exactly columns numbers per row."""
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"{path} does not exist")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise ChannelError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ChannelError(f"{path}:{number}: {error}") from None
    table = np.array(rows)
    if len(rows) < 2 or not np.all(np.isfinite(table)):
        raise ChannelError(f"{path} holds no usable data")
    return table


def ac_deck(channel_path, step=AC_STEP, top=AC_TOP):
    """Sdd21 from a differential drive and Scc21 from a common drive, 50 ohm per conductor."""
    points = int(round(top / step)) + 1
    return f"""Angus channel AC
.include {channel_path}
Vdp dp 0 dc 0 ac 1
Vdn dn 0 dc 0 ac -1
Rdp dp dip 50
Rdn dn din 50
Xd dip din dop don channel
Rlp dop 0 50
Rln don 0 50
Vcp cp 0 dc 0 ac 1
Vcn cn 0 dc 0 ac 1
Rcp cp cip 50
Rcn cn cin 50
Xc cip cin cop con channel
Rlcp cop 0 50
Rlcn con 0 50
.control
ac lin {points} 0 {_value(top)}
let sdd21 = v(dop) - v(don)
let scc21 = v(cop) + v(con)
wrdata ac.txt real(sdd21) imag(sdd21) real(scc21) imag(scc21)
echo "ac finished"
.endc
.end
"""


def pulse_points(amplitude=PULSE_AMPLITUDE):
    """Corners of the one-UI pulse, 50 % width one UI, linear edges."""
    start = PULSE_START
    return [(0.0, 0.0), (start, 0.0), (start + PULSE_EDGE, amplitude),
            (start + UI, amplitude), (start + UI + PULSE_EDGE, 0.0)]


def pulse_deck(channel_path):
    legs = {}
    for sign, leg in ((1, "p"), (-1, "n")):
        legs[leg] = " ".join(f"{_value(time)} {_value(sign * volts / 2)}" for time, volts in pulse_points())
    return f"""Angus channel pulse
.include {channel_path}
Vp sp 0 pwl({legs['p']})
Vn sn 0 pwl({legs['n']})
Rp sp ip 50
Rn sn in 50
X1 ip in op on channel
Rlp op 0 50
Rln on 0 50
.control
tran {_value(TRAN_STEP)} {_value(PULSE_STOP)} 0 {_value(TRAN_STEP)}
linearize v(op) v(on)
wrdata pulse.txt v(op) v(on)
echo "pulse finished"
.endc
.end
"""


def simulate_ac(channel_path, folder):
    """Return frequency, Sdd21 and Scc21 of a channel netlist from ngspice."""
    run_ngspice(ac_deck(Path(channel_path).resolve()), folder, "ac")
    table = read_table(folder / "ac.txt", 8)
    frequency = table[:, 0]
    expected = np.arange(int(round(AC_TOP / AC_STEP)) + 1) * AC_STEP
    if len(frequency) != len(expected) or np.max(np.abs(frequency - expected)) > 1.0:
        raise ChannelError(f"{folder / 'ac.txt'}: frequency grid is not 0 to {AC_TOP:g} Hz in {AC_STEP:g} Hz steps")
    return frequency, table[:, 1] + 1j * table[:, 3], table[:, 5] + 1j * table[:, 7]


def simulate_pulse(channel_path, folder):
    """Return time and differential output of the one-UI pulse from ngspice."""
    run_ngspice(pulse_deck(Path(channel_path).resolve()), folder, "pulse")
    table = read_table(folder / "pulse.txt", 4)
    time = table[:, 0]
    if time[-1] < PULSE_STOP * 0.999:
        raise ChannelError(f"{folder / 'pulse.txt'}: ends at {time[-1]:g} s, before {PULSE_STOP:g} s")
    return time, table[:, 1] - table[:, 3]


def pulse_from_s21(frequency, response, time):
    """Differential output of the one-UI pulse from S21 on a uniform grid from DC, by inverse FFT."""
    step = frequency[1] - frequency[0]
    if abs(frequency[0]) > 1e-6 or np.max(np.abs(np.diff(frequency) - step)) > 1e-3 * step:
        raise ChannelError("S21 must be on a uniform grid that starts at DC")
    omega = 2 * math.pi * frequency
    width = UI
    centre = PULSE_START + (PULSE_EDGE + width) / 2
    spectrum = PULSE_AMPLITUDE * width * np.sinc(frequency * width) * np.sinc(frequency * PULSE_EDGE) \
        * np.exp(-1j * omega * centre)
    output = response * spectrum / 2
    fine = 2 ** int(math.ceil(math.log2(8 * len(frequency))))
    samples = np.fft.irfft(output, n=fine) * fine * step
    sample_time = np.arange(fine) / (fine * step)
    return np.interp(time, sample_time, samples)


# Figures

def plot_loss(path, frequency, equations, simulated):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(frequency / 1e9, db(equations), label="RLGC equations", linewidth=2.5, color="0.7")
    axes.plot(frequency / 1e9, db(simulated), label="ngspice ladder", linewidth=1.0, color="C0")
    marker = np.interp(TARGET_FREQUENCY, frequency, db(simulated))
    axes.plot([TARGET_FREQUENCY / 1e9], [marker], "o", color="C3")
    axes.annotate(f"{marker:.2f} dB at 8 GHz", (TARGET_FREQUENCY / 1e9, marker), xytext=(10, 10),
                  textcoords="offset points")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("Sdd21 (dB)")
    axes.set_xlim(0, 20)
    axes.grid(True, alpha=0.4)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    # fit and write the ladder
    print("fitting trace length and ladder", flush=True)
    trace, ladder = fitted_channel()
    channel_path = ROOT / "bench" / "channel.sp"
    channel_path.write_text(netlist(ladder, trace))
    print(f"wrote {channel_path.relative_to(ROOT)}", flush=True)

    # simulate it and draw the loss
    print("running ngspice AC on the ladder", flush=True)
    frequency, simulated, _ = simulate_ac(channel_path, ROOT / "build" / "channel")
    shown = frequency <= FIT_TOP
    equations = equation_s21(frequency[shown], "odd", trace)
    figure = ROOT / "doc" / "channel_loss.png"
    plot_loss(figure, frequency[shown], equations, simulated[shown])
    print(f"wrote {figure.relative_to(ROOT)}", flush=True)

    # report the figures
    at = int(round(TARGET_FREQUENCY / AC_STEP))
    print(f"trace length {trace.length * 100:.2f} cm", flush=True)
    print(f"Sdd21 at 8 GHz: equations {db(equation_s21([TARGET_FREQUENCY], 'odd', trace))[0]:.3f} dB, "
          f"ngspice {db(simulated[at]):.3f} dB", flush=True)
    print(f"differential DC resistance {ladder.dc_resistance():.3f} ohm", flush=True)
    print(f"bulk delay {ladder.delay * 1e12:.1f} ps, group delay at 8 GHz {ladder_group_delay(ladder) * 1e12:.1f} ps",
          flush=True)


if __name__ == "__main__":
    main()
