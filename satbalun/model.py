from dataclasses import dataclass, field

import numpy as np

from .measure import BOLTZMANN, T0


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Mos:
    """Small-signal parameters of one device, summed over its fingers.

    The intrinsic capacitances are PSP's: cxy = -dQx/dVy and cxx = dQx/dVx over gate, drain and
    source, which differ from cyx in saturation. Overlaps and junctions are plain capacitors.
    """

    ids: float
    gm: float
    gmb: float
    gds: float
    sid: float  # drain thermal noise, A^2/Hz
    cgg: float
    cgd: float
    cgs: float
    cdg: float
    cdd: float
    cds: float
    csg: float
    csd: float
    css: float
    cgsol: float
    cgdol: float
    cjs: float
    cjd: float

    def __post_init__(self):
        for name, value in vars(self).items():
            if not np.isfinite(value):
                raise ModelError(f"{name} = {value!r} is not finite")
        if not (self.gm > 0 and self.gds > 0 and self.sid >= 0):
            raise ModelError(f"gm {self.gm:g}, gds {self.gds:g} and sid {self.sid:g} must be positive")

    def charge_matrix(self):
        """dQx/dVy over drain, gate, source and bulk, the bulk's row and column from charge balance."""
        inner = np.array(
            [
                [self.cdd, -self.cdg, -self.cds],
                [-self.cgd, self.cgg, -self.cgs],
                [-self.csd, -self.csg, self.css],
            ]
        )
        full = np.zeros((4, 4))
        full[:3, :3] = inner
        full[:3, 3] = -inner.sum(axis=1)
        full[3, :] = -full[:3, :].sum(axis=0)
        return full

    @property
    def c_gate(self):
        """Gate to source, overlap included, for hand estimates."""
        return self.cgs + self.cgsol

    @property
    def c_drain(self):
        """Drain to ground with the other terminals held: intrinsic, overlap and junction."""
        return self.cdd + self.cgdol + self.cjd


@dataclass(frozen=True)
class Shunt:
    """What a node has to ground besides its devices and named resistors: wiring, plates, replicas."""

    g: float = 0.0
    c: float = 0.0


@dataclass(frozen=True)
class Core:
    cg: Mos
    cs: Mos
    cas: Mos
    r_b: float
    r_cg: float
    r_cs: float
    c_ccs: float
    c_tie: float  # between the cg gate and the cascode gate
    shunts: dict = field(default_factory=dict)  # node name to Shunt


@dataclass(frozen=True)
class Buffer:
    follower: Mos
    sink: Mos
    r_sink: float
    c_couple: float
    c_load: float  # the converter's input, 100 fF
    shunts: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Clamp:
    g_clamp: float
    c_clamp: float


@dataclass(frozen=True)
class Compression:
    """Stage of odd polynomial y = a1 (x + r3 x^3 + r5 x^5), valid up to a peak input of a_max."""

    r3: float
    r5: float
    a_max: float

    def factor(self, amplitude):
        """Describing-function gain over a1 at a peak input amplitude, nan beyond a_max."""
        amplitude = np.asarray(amplitude, dtype=float)
        factor = 1 + 0.75 * self.r3 * amplitude**2 + 0.625 * self.r5 * amplitude**4
        return np.where(amplitude <= self.a_max * (1 + 1e-9), factor, np.nan)


@dataclass(frozen=True)
class Source:
    r_s: float = 51.0
    c_couple: float = 20e-12

    def admittance(self, s):
        return 1 / (self.r_s + 1 / (s * self.c_couple))


CORE_NODES = ("in", "gcs", "cp", "gcg", "gcas", "x", "cn")
BUFFER_NODES = ("gate", "out", "sink")


class Nodal:
    """Y V = J over named nodes at one or more complex frequencies s; a node of None is AC ground."""

    def __init__(self, nodes, s):
        self.index = {name: position for position, name in enumerate(nodes)}
        self.s = np.atleast_1d(np.asarray(s, dtype=complex))
        self.y = np.zeros((self.s.size, len(nodes), len(nodes)), dtype=complex)

    def admittance(self, a, b, y):
        """Two-terminal branch of admittance y between a and b."""
        a, b = self.index.get(a), self.index.get(b)
        if a is not None:
            self.y[:, a, a] += y
        if b is not None:
            self.y[:, b, b] += y
        if a is not None and b is not None:
            self.y[:, a, b] -= y
            self.y[:, b, a] -= y

    def capacitor(self, a, b, c):
        self.admittance(a, b, self.s * c)

    def transconductance(self, out_from, out_to, control_plus, control_minus, g):
        """Current g (v(control_plus) - v(control_minus)) leaving out_from and entering out_to."""
        for node, sign in ((out_from, 1), (out_to, -1)):
            row = self.index.get(node)
            if row is None:
                continue
            for control, polarity in ((control_plus, 1), (control_minus, -1)):
                column = self.index.get(control)
                if column is not None:
                    self.y[:, row, column] += sign * polarity * g

    def mos(self, device, drain, gate, source, bulk):
        """i_d = gm v_gs + gmb v_bs + gds v_ds from drain to source, the charge matrix, overlaps and junctions."""
        self.transconductance(drain, source, gate, source, device.gm)
        self.transconductance(drain, source, bulk, source, device.gmb)
        self.admittance(drain, source, device.gds)
        terminals = [self.index.get(node) for node in (drain, gate, source, bulk)]
        charge = device.charge_matrix()
        for row, x in enumerate(terminals):
            for column, y in enumerate(terminals):
                if x is not None and y is not None:
                    self.y[:, x, y] += self.s * charge[row, column]
        self.capacitor(gate, source, device.cgsol)
        self.capacitor(gate, drain, device.cgdol)
        self.capacitor(source, bulk, device.cjs)
        self.capacitor(drain, bulk, device.cjd)

    def shunts(self, shunts, prefix="", input_node=None):
        """Each node's shunt to ground; a buffer's "in" lands on the node that drives it."""
        for name, shunt in shunts.items():
            node = input_node if name == "in" and input_node is not None else prefix + name
            self.admittance(node, None, shunt.g + self.s * shunt.c)

    def solve(self, currents):
        """Node voltages for currents injected into named nodes (scalars or arrays over s)."""
        j = np.zeros((self.s.size, len(self.index)), dtype=complex)
        for name, current in currents.items():
            j[:, self.index[name]] += current
        return np.linalg.solve(self.y, j[..., None])[..., 0]

    def voltage(self, solution, name):
        return solution[:, self.index[name]]


def _like(f, values):
    """A scalar for a scalar frequency, else the array."""
    return values[0] if np.ndim(f) == 0 else values


def core_stamps(nodal, core):
    """The core's devices and named parts, AC ground at VDD and VSS alike."""
    nodal.admittance("in", None, 1 / core.r_b)
    nodal.mos(core.cg, "cp", "gcg", "in", None)
    nodal.admittance("cp", None, 1 / core.r_cg)
    nodal.capacitor("in", "gcs", core.c_ccs)
    nodal.mos(core.cs, "x", "gcs", None, None)
    nodal.mos(core.cas, "cn", "gcas", "x", None)
    nodal.admittance("cn", None, 1 / core.r_cs)
    nodal.capacitor("gcg", "gcas", core.c_tie)


def buffer_stamps(nodal, buffer, input_node, prefix):
    """One side: coupling plate, follower with its body at its source, degenerated sink, the load."""
    gate, out, sink = prefix + "gate", prefix + "out", prefix + "sink"
    nodal.capacitor(input_node, gate, buffer.c_couple)
    nodal.mos(buffer.follower, None, gate, out, out)
    nodal.mos(buffer.sink, out, None, sink, None)
    nodal.admittance(sink, None, 1 / buffer.r_sink)
    nodal.capacitor(out, None, buffer.c_load)


@dataclass(frozen=True)
class Chain:
    core: Core
    buffer: Buffer
    clamp: Clamp
    kelvin: float
    bias: dict = field(default_factory=dict)  # output shunts of the bias block on the gate nodes
    source: Source = Source()
    core_compression: Compression | None = None
    buffer_compression: Compression | None = None
    routes: dict = field(default_factory=dict)  # node name to the capacitance of the route between blocks

    def nodal(self, f, with_source=True):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        nodes = CORE_NODES + tuple("p" + name for name in BUFFER_NODES) + tuple("n" + name for name in BUFFER_NODES)
        nodal = Nodal(nodes, s)
        core_stamps(nodal, self.core)
        nodal.shunts(self.core.shunts)
        nodal.shunts(self.bias)
        for prefix, node in (("p", "cp"), ("n", "cn")):
            buffer_stamps(nodal, self.buffer, node, prefix)
            nodal.shunts(self.buffer.shunts, prefix, node)
        nodal.admittance("in", None, self.clamp.g_clamp + nodal.s * self.clamp.c_clamp)
        for node, c in self.routes.items():
            if node not in nodal.index:
                raise ModelError(f"a route on {node}, which is no node of the chain")
            nodal.capacitor(node, None, c)
        if with_source:
            nodal.admittance("in", None, self.source.admittance(nodal.s))
        return nodal

    def node_gains(self, f):
        """Every node's voltage over v(in), driven from the source."""
        nodal = self.nodal(f)
        solution = nodal.solve({"in": self.source.admittance(nodal.s)})
        v_in = nodal.voltage(solution, "in")
        return {name: _like(f, nodal.voltage(solution, name) / v_in) for name in nodal.index}

    # the two paths and their poles
    def cg_gain(self, f):
        return self.node_gains(f)["cp"]

    def cs_gain(self, f):
        return self.node_gains(f)["cn"]

    def cp_pole_hz(self):
        """CP's one pole: R_CG against every capacitance on CP, the buffer's input included."""
        c = self.core.shunts.get("cp", Shunt()).c + self.core.cg.c_drain + self.routes.get("cp", 0.0) + self.buffer_input_capacitance()
        return 1 / (2 * np.pi * self.core.r_cg * c)

    def cn_pole_hz(self):
        c = self.core.shunts.get("cn", Shunt()).c + self.core.cas.c_drain + self.routes.get("cn", 0.0) + self.buffer_input_capacitance()
        return 1 / (2 * np.pi * self.core.r_cs * c)

    def x_pole_hz(self):
        """The cascode node: gm + gmb of M_CAS against what X carries."""
        core = self.core
        c = core.shunts.get("x", Shunt()).c + core.cs.c_drain + core.cas.c_gate + core.cas.cjs
        return (core.cas.gm + core.cas.gmb) / (2 * np.pi * c)

    def buffer_input_capacitance(self, f=3.5e9):
        """C of the buffer's input, the coupling plate in series with the follower's gate."""
        nodal = Nodal(("in",) + BUFFER_NODES, 2j * np.pi * f)
        buffer_stamps(nodal, self.buffer, "in", "")
        nodal.shunts(self.buffer.shunts, "", "in")
        v_in = nodal.voltage(nodal.solve({"in": 1.0}), "in")
        return float(np.imag(1 / v_in[0]) / (2 * np.pi * f))

    # chain
    def outputs(self, f):
        """(v(outp), v(outn)) over v(in)."""
        gains = self.node_gains(f)
        return gains["pout"], gains["nout"]

    def gain(self, f):
        positive, negative = self.outputs(f)
        return positive - negative

    def gain_db(self, f):
        return 20 * np.log10(np.abs(self.gain(f)))

    def imbalance_db(self, f):
        positive, negative = self.outputs(f)
        return 20 * np.log10(np.abs(positive) / np.abs(negative))

    def phase_error_deg(self, f):
        positive, negative = self.outputs(f)
        return 180 - np.abs(np.degrees(np.angle(positive / negative)))

    def input_admittance(self, f):
        nodal = self.nodal(f, with_source=False)
        return _like(f, 1 / nodal.voltage(nodal.solve({"in": 1.0}), "in"))

    def s11(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        z_in = 1 / self.input_admittance(f) + 1 / (s * self.source.c_couple)
        return (z_in - self.source.r_s) / (z_in + self.source.r_s)

    # noise
    def noise_sources(self):
        """(name, from node, to node, current density in A^2/Hz) of the sources that matter."""
        core, buffer = self.core, self.buffer
        four_kt = 4 * BOLTZMANN * self.kelvin
        sources = [
            ("r_b", "in", None, four_kt / core.r_b),
            ("cg", "cp", "in", core.cg.sid),
            ("r_cg", "cp", None, four_kt / core.r_cg),
            ("cs", "x", None, core.cs.sid),
            ("cas", "cn", "x", core.cas.sid),
            ("r_cs", "cn", None, four_kt / core.r_cs),
        ]
        for side in "pn":
            sources += [
                (f"follower_{side}", None, side + "out", buffer.follower.sid),
                (f"sink_{side}", side + "out", side + "sink", buffer.sink.sid),
                (f"r_sink_{side}", side + "sink", None, four_kt / buffer.r_sink),
            ]
        return sources

    def noise_terms(self, f):
        """Each source's output noise over that of the 51 ohm source at 290 K."""
        nodal = self.nodal(f)

        def output(currents):
            solution = nodal.solve(currents)
            return nodal.voltage(solution, "pout") - nodal.voltage(solution, "nout")

        reference = 4 * BOLTZMANN * T0 * self.source.r_s * np.abs(output({"in": self.source.admittance(nodal.s)})) ** 2
        terms = {}
        for name, start, end, density in self.noise_sources():
            currents = {}
            if start is not None:
                currents[start] = -1.0
            if end is not None:
                currents[end] = currents.get(end, 0) + 1.0
            terms[name] = _like(f, density * np.abs(output(currents)) ** 2 / reference)
        return terms

    def noise_factor(self, f):
        return 1 + sum(self.noise_terms(f).values())

    def nf_db(self, f):
        return 10 * np.log10(self.noise_factor(f))

    # compression
    def compressed_gain_db(self, f, p_dbm):
        """Gain at available power p_dbm from the 51 ohm source, each stage compressing on its own input."""
        if self.core_compression is None or self.buffer_compression is None:
            raise ModelError("the chain has no compression parameters")
        p_dbm = np.asarray(p_dbm, dtype=float)
        gains = self.node_gains(f)
        emf = np.sqrt(8 * self.source.r_s * 1e-3 * 10 ** (p_dbm / 10))
        pin = emf * np.abs(self.pin_over_emf(f))
        core_factor = self.core_compression.factor(pin)
        core_side = pin * np.abs(gains["cp"] - gains["cn"]) / 2 * core_factor
        buffer_factor = self.buffer_compression.factor(core_side)
        return self.gain_db(f) + 20 * np.log10(core_factor * buffer_factor)

    def pin_over_emf(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        y_source = self.source.admittance(s)
        return y_source / (y_source + self.input_admittance(f))

    def input_p1db_dbm(self, f, low=-50.0, high=10.0, step=0.05):
        powers = np.arange(low, high + step / 2, step)
        drop = self.compressed_gain_db(f, powers) - self.gain_db(f)
        below = np.nonzero(drop <= -1)[0]
        reached = np.nonzero(np.isnan(drop))[0]
        if below.size == 0 or (reached.size and reached[0] < below[0]):
            raise ModelError("the gain does not fall 1 dB within the amplitudes that the stages were fitted on")
        index = below[0]
        if index == 0:
            raise ModelError(f"the gain is already 1 dB down at {low} dBm, the first power of the sweep")
        fraction = (drop[index - 1] + 1) / (drop[index - 1] - drop[index])
        return float(powers[index - 1] + fraction * step)

    def input_ip3_dbm(self, f):
        """From the small-signal curvature of the chain's gain, 3/4 r3 a^2: a_ip3^2 = 4 / (3 |r3|)."""
        core, buffer = self.core_compression, self.buffer_compression
        if core is None or buffer is None:
            raise ModelError("the chain has no compression parameters")
        gains = self.node_gains(f)
        core_side = np.abs(gains["cp"] - gains["cn"]) / 2
        r3 = float(core.r3 + buffer.r3 * core_side**2)
        if r3 >= 0:
            raise ModelError("the gain expands at small signal, so no third-order intercept follows")
        v_ip3 = np.sqrt(4 / (3 * abs(r3)))
        emf = v_ip3 / float(np.abs(self.pin_over_emf(f)))
        return float(10 * np.log10(emf**2 / (8 * self.source.r_s) / 1e-3))


def chain_from_dict(values):
    """The Chain that dataclasses.asdict gave, as the model bench writes it."""
    try:
        core = dict(values["core"])
        core = Core(
            **{name: Mos(**core.pop(name)) for name in ("cg", "cs", "cas")},
            shunts={node: Shunt(**shunt) for node, shunt in core.pop("shunts").items()},
            **core,
        )
        buffer = dict(values["buffer"])
        buffer = Buffer(
            **{name: Mos(**buffer.pop(name)) for name in ("follower", "sink")},
            shunts={node: Shunt(**shunt) for node, shunt in buffer.pop("shunts").items()},
            **buffer,
        )
        compression = {
            name: Compression(**values[name]) if values.get(name) is not None else None
            for name in ("core_compression", "buffer_compression")
        }
        return Chain(
            core,
            buffer,
            Clamp(**values["clamp"]),
            float(values["kelvin"]),
            {node: Shunt(**shunt) for node, shunt in values["bias"].items()},
            Source(**values["source"]),
            **compression,
            routes={node: float(c) for node, c in values["routes"].items()},
        )
    except (KeyError, TypeError) as error:
        raise ModelError(f"not a chain's parameters: {error}") from None
